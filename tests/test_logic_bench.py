import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

import run_logic  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "weydet_ctrl.sv")
FAULT = os.path.join(ROOT, "tests", "faults", "logic_divider_limit.patch")

def bench(folder, *arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic", "run_logic.py"),
                           str(folder), *arguments], capture_output=True, text=True)


def figures(run):
    return {name: int(value) for name, value in
            (line.split(" = ") for line in run.stdout.splitlines() if " = " in line)}


def test_clean_control_passes(tmp_path):
    run = bench(tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures(run)
    assert result["failures"] == 0
    assert result["reset_unknowns"] == 0
    assert result["cases"] == len(run_logic.cases())


def test_planted_fault_is_caught(tmp_path):
    os.makedirs(tmp_path / "rtl")
    shutil.copy(RTL, tmp_path / "rtl")
    subprocess.run(["git", "apply", FAULT], cwd=tmp_path, check=True)
    run = bench(tmp_path / "run", "--rtl", str(tmp_path / "rtl" / "weydet_ctrl.sv"))
    assert run.returncode == 0, run.stderr
    assert figures(run)["failures"] > 0
    assert "FAIL r160k: divider, expected 4, saw 1" in run.stdout


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(open(RTL).read().replace("endmodule", ""))
    run = bench(tmp_path / "run", "--rtl", str(broken))
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_missing_case_file_fails(tmp_path):
    run = bench(tmp_path / "run", "--cases", str(tmp_path / "nothing.txt"))
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_short_case_file_fails(tmp_path):
    rows = run_logic.cases()[:1]
    path = tmp_path / "cases.txt"
    run_logic.write_cases(path, rows)
    text = path.read_text().replace("cases 1", "cases 3")
    path.write_text(text)
    run = bench(tmp_path / "run", "--cases", str(path))
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_garbled_case_line_fails(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("cases 1\nr1M 0 7000000 five\n")
    run = bench(tmp_path / "run", "--cases", str(path))
    assert run.returncode != 0


FINISHED = "checks = 12\ncases = 2\nfailures = 1\nreset_unknowns = 0\nlogic: done\n"


def test_parse_reads_figures():
    text = "FAIL r1M: divider, expected 16, saw 4\n" + FINISHED
    assert run_logic.parse(text, 2) == {"checks": 12, "cases": 2, "failures": 1, "reset_unknowns": 0}


@pytest.mark.parametrize("text, cases", [
    (FINISHED.replace("logic: done\n", ""), 2),
    (FINISHED.replace("failures = 1\n", ""), 2),
    (FINISHED.replace("failures = 1", "failures = one"), 2),
    ("FAIL r1M: divider, expected 16, saw 4\n" + FINISHED, 3),
    (FINISHED, 2),
    ("", 2),
])
def test_parse_refuses_short_or_garbled_logs(text, cases):
    with pytest.raises(RuntimeError):
        run_logic.parse(text, cases)
