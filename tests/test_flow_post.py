import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import flow_post  # noqa: E402


def flow_folder(folder, slow="flow_sta_hold_first.rpt", fast="flow_sta_setup_first.rpt",
                route="flow_route.log", drc="flow_drc.lyrdb"):
    """A run folder as flow/run.sh leaves it, from the hand-written cases."""
    logs = folder / flow_post.FLOW_FOLDER
    logs.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, route), logs / "5_2_route.log")
    shutil.copy(os.path.join(CASES, drc), folder / "drc.lyrdb")
    shutil.copy(os.path.join(CASES, "flow_drc.log"), folder / "drc.log")
    shutil.copy(os.path.join(CASES, slow), folder / "sta_slow.rpt")
    shutil.copy(os.path.join(CASES, fast), folder / "sta_fast.rpt")
    return folder


def run(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "flow_post.py"), str(folder)],
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    # last routing pass 3, last antenna check 1, two DRC items
    result = run(flow_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 6",
        "slack_slow_ns = -0.158",
        "slack_fast_ns = 0.125",
    ]


def test_worst_in_either_order(tmp_path):
    # hold comes first in one report and setup in the other, and the worse one differs
    assert flow_post.worst_slack(os.path.join(CASES, "flow_sta_hold_first.rpt")) == pytest.approx(-0.158)
    assert flow_post.worst_slack(os.path.join(CASES, "flow_sta_setup_first.rpt")) == pytest.approx(0.125)

    result = flow_post.figures(flow_folder(tmp_path, slow="flow_sta_setup_first.rpt",
                                           fast="flow_sta_hold_first.rpt"))
    assert result["slack_slow_ns"] == pytest.approx(0.125)
    assert result["slack_fast_ns"] == pytest.approx(-0.158)


def test_negative_slack_stays_negative(tmp_path):
    report = tmp_path / "sta.rpt"
    report.write_text("worst slack max -2.5\nworst slack min -0.75\n")
    assert flow_post.worst_slack(report) == pytest.approx(-2.5)


@pytest.mark.parametrize("name", ["route", "drc", "drc_log", "slow", "fast"])
def test_missing_report_fails(tmp_path, name):
    folder = flow_folder(tmp_path)
    path = {
        "route": folder / flow_post.FLOW_FOLDER / "5_2_route.log",
        "drc": folder / "drc.lyrdb",
        "drc_log": folder / "drc.log",
        "slow": folder / "sta_slow.rpt",
        "fast": folder / "sta_fast.rpt",
    }[name]
    path.unlink()
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", [
    {"route": "flow_route_garbled.log"},
    {"drc": "flow_drc_truncated.lyrdb"},
    {"slow": "flow_sta_garbled.rpt"},
    {"fast": "flow_sta_no_hold.rpt"},
    {"slow": "flow_sta_unconstrained.rpt"},
    {"fast": "flow_sta_no_input_delay.rpt"},
])
def test_garbled_report_fails(tmp_path, case):
    result = run(flow_folder(tmp_path, **case))
    assert result.returncode != 0
    assert result.stdout == ""


def test_drc_total_must_match(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "drc.log").write_text("Number of DRC errors: 0\n")
    with pytest.raises(flow_post.ReportError):
        flow_post.figures(folder)


def test_unconstrained_slack_fails(tmp_path):
    report = tmp_path / "sta.rpt"
    report.write_text("worst slack max INF\nworst slack min 0.2\n")
    with pytest.raises(flow_post.ReportError):
        flow_post.worst_slack(report)


def test_tool_error_fails(tmp_path):
    report = tmp_path / "sta.rpt"
    report.write_text("Error: cannot read file 6_final.spef.\nworst slack max 1.0\nworst slack min 0.2\n")
    with pytest.raises(flow_post.ReportError):
        flow_post.worst_slack(report)
