#!/usr/bin/env python3
"""logic bench: weydet_ctrl in Icarus against cases and expectations from the control model."""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from model import control  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "weydet_ctrl.sv")
TESTBENCH = os.path.join(ROOT, "benches", "logic", "weydet_ctrl_tb.sv")

PS = 1e-12
CLOCK = round(control.CLOCK_PERIOD / PS)
NS = 1000
US = 1000 * NS
TIE = 2 * NS
TAIL = 20 * US

KINDS = {"normal": 0, "div1": 1, "absent": 2, "stuck": 3, "slowed": 4, "restart": 5, "reset": 6}
FIELDS = ("name", "kind", "start_at", "pa_first", "period", "high", "event_at", "period2", "high2",
          "pa2_first", "target", "target2", "hi", "div1", "d_low", "d_high", "sar_min", "sar_max",
          "eoc_min", "eoc_max", "end_at")


class Train:
    """A PA_EN train in integer ps, with its first rising edge at first (ps from t0)."""

    def __init__(self, rate_hz, duty, first=0):
        if not rate_hz > 0 or not 0 < duty < 1:
            raise ValueError(f"train of {rate_hz} Hz at duty {duty}")
        self.period = round(1 / (rate_hz * PS))
        self.high = max(NS, round(duty * self.period))
        self.first = first

    @property
    def rate(self):
        return 1 / (self.period * PS)

    def rise(self, index):
        return self.first + index * self.period

    def fall(self, index):
        return self.rise(index) + self.high

    def after(self, opened, delay):
        """The same train moved so that a rising edge comes delay ps after opened."""
        moved = Train.__new__(Train)
        moved.period, moved.high = self.period, self.high
        moved.first = (opened + delay) % self.period
        return moved

    def ties(self, begin, end):
        """Whether an edge of the train comes within TIE of a CLK50K rising edge in [begin, end]."""
        for edge in range(math.ceil(begin / CLOCK) * CLOCK, end + 1, CLOCK):
            for offset in (0, self.high):
                distance = (edge - self.first - offset) % self.period
                if min(distance, self.period - distance) < TIE:
                    return True
        return False


def modelled(train, start_at, target, divide_by_one=False):
    """The model's conversion from a START at start_at (ps from t0, where CLK50K rises)."""
    clock_delay = (start_at // CLOCK + 1) * CLOCK - start_at
    return control.convert(train.rate, train.high / train.period, (train.first - start_at) * PS,
                           clock_delay * PS, target=target, divide_by_one=divide_by_one)


def placed(train, start_at, delay, span):
    """Train with a rising edge delay ps after the window opens, moved off CLK50K ties."""
    opened = (start_at // CLOCK + control.OPEN_EDGE) * CLOCK
    for step in range(20):
        moved = train.after(opened, delay + step * 3 * NS)
        if not moved.ties(start_at, start_at + span):
            return moved
    raise RuntimeError(f"no tie-free phase for {train.rate:.1f} Hz")


def case(name, kind, start_at, train, target, **fields):
    row = dict(name=name, kind=KINDS[kind], start_at=start_at, pa_first=train.first, period=train.period,
               high=train.high, event_at=0, period2=0, high2=0, pa2_first=0, target=target,
               target2=target, hi=0, div1=0, d_low=0, d_high=0, sar_min=0, sar_max=0, eoc_min=0,
               eoc_max=0, end_at=0)
    row.update(fields)
    return row


def conversion_fields(train, start_at, target, divide_by_one=False):
    result = modelled(train, start_at, target, divide_by_one)
    if result.error:
        raise RuntimeError(f"model: {train.rate:.1f} Hz ends by the watchdog")
    dividers = (1,) if divide_by_one else control.divider_candidates(train.rate)
    if result.divider not in dividers:
        raise RuntimeError(f"model: divider {result.divider} is not among {dividers}")
    eoc = start_at + round(result.eoc_s / PS)
    return result, dict(d_low=min(dividers), d_high=max(dividers), sar_min=min(dividers) * train.period,
                        sar_max=max(dividers) * train.period, eoc_min=eoc - NS, eoc_max=eoc + NS)


def normal(name, rate_hz, duty, target, delay=0.5, start_at=7 * US, divide_by_one=False):
    """A conversion; delay places a rising edge that many periods after the window opens."""
    train = Train(rate_hz, duty)
    train = placed(train, start_at, max(5 * NS, round(delay * train.period)), 1100 * US)
    result, fields = conversion_fields(train, start_at, target, divide_by_one)
    return case(name, "div1" if divide_by_one else "normal", start_at, train, target, hi=target % 2,
                div1=int(divide_by_one), end_at=fields["eoc_max"] + TAIL, **fields), result


def watchdog_fields(start_at):
    clock_delay = (start_at // CLOCK + 1) * CLOCK - start_at
    end = start_at + round(control.watchdog_time(clock_delay * PS) / PS)
    return dict(eoc_min=end - NS, eoc_max=end + NS, end_at=end + TAIL)


def off_edges(time):
    """Moves an event at least 1 us away from a CLK50K rising edge."""
    phase = time % CLOCK
    if phase < US:
        return time + US - phase
    if phase > CLOCK - US:
        return time + CLOCK - phase + US
    return time


def cases():
    rows = []

    # divider choice across the range and on both sides of every boundary
    # Rates inside a band are run at both ends of the phase, which give the two counts.
    plan = [
        ("r50k_d05", 50e3, 0.05, 0.5), ("r50k_d50", 50e3, 0.5, 0.5), ("r100k", 100e3, 0.25, 0.5),
        ("r157k", 157e3, 0.5, 0.5), ("r159k_more", 159e3, 0.25, 0.001), ("r159k_fewer", 159e3, 0.25, 0.999),
        ("r160k", 160e3, 0.5, 0.5), ("r161k_more", 161e3, 0.05, 0.001), ("r161k_fewer", 161e3, 0.05, 0.999),
        ("r163k", 163e3, 0.25, 0.5), ("r300k", 300e3, 0.5, 0.5), ("r630k", 630e3, 0.25, 0.5),
        ("r638k5_more", 638.5e3, 0.5, 0.001), ("r638k5_fewer", 638.5e3, 0.5, 0.999),
        ("r640k", 640e3, 0.05, 0.5), ("r642k_more", 642e3, 0.5, 0.001), ("r642k_fewer", 642e3, 0.5, 0.999),
        ("r650k", 650e3, 0.5, 0.5), ("r1M", 1e6, 0.5, 0.5), ("r2M5", 2.5e6, 0.25, 0.5),
        ("r2M559_more", 2.559e6, 0.5, 0.001), ("r2M559_fewer", 2.559e6, 0.5, 0.999),
        ("r2M56", 2.56e6, 0.5, 0.5), ("r2M562_more", 2.5615e6, 0.05, 0.001),
        ("r2M562_fewer", 2.5615e6, 0.05, 0.999), ("r2M6", 2.6e6, 0.25, 0.5), ("r5M", 5e6, 0.05, 0.5),
        ("r10M_d05", 10e6, 0.05, 0.5), ("r10M_d50", 10e6, 0.5, 0.5),
    ]
    targets = (161, 0, 511, 278, 357, 1, 510, 256, 255, 85)
    starts = (7 * US, 19 * US + 500 * NS, 1 * US + 300 * NS, 12 * US)
    for number, (name, rate, duty, delay) in enumerate(plan):
        row, _ = normal(name, rate, duty, targets[number % len(targets)], delay,
                        starts[number % len(starts)])
        rows.append(row)

    # divide-by-one forced
    for name, rate, duty, target in (("div1_10M", 10e6, 0.5, 161), ("div1_200k", 200e3, 0.25, 357),
                                     ("div1_50k", 50e3, 0.05, 278)):
        row, _ = normal(name, rate, duty, target, start_at=9 * US, divide_by_one=True)
        rows.append(row)

    # watchdog: PA_EN absent, stuck high from before START, stuck high and slowed after the count
    start_at = 5 * US
    rows.append(case("absent", "absent", start_at, Train(1e6, 0.5), 161, **watchdog_fields(start_at)))
    rows.append(case("stuck_high", "stuck", start_at, Train(1e6, 0.5, 2 * US), 161, event_at=2 * US,
                     **watchdog_fields(start_at)))
    row, result = normal("stuck_after_count", 1e6, 0.5, 161, start_at=start_at)
    train = Train(1e6, 0.5, row["pa_first"])
    event = off_edges(train.fall(result.marked[3]) + 2 * US)
    rows.append(case("stuck_after_count", "stuck", start_at, train, 161, event_at=event,
                     **watchdog_fields(start_at)))
    row, result = normal("slowed_after_count", 2e6, 0.5, 357, start_at=start_at)
    train = Train(2e6, 0.5, row["pa_first"])
    event = off_edges(train.fall(result.marked[2]) + 2 * US)
    slow = Train(20e3, 0.25, event + 10 * US)
    rows.append(case("slowed_after_count", "slowed", start_at, train, 357, event_at=event,
                     period2=slow.period, high2=slow.high, pa2_first=slow.first,
                     **watchdog_fields(start_at)))

    # START in the middle of the count and of the SAR, with a new rate and code
    # At 100 kHz the old divider still marks pulses after the second START, so the SAR must
    # start again on the new divider, not carry on.
    for name, first_rate, second_rate, when in (("restart_in_count", 1e6, 200e3, None),
                                                ("restart_in_sar", 100e3, 150e3, 4),
                                                ("restart_in_sar_fast", 5e6, 100e3, 4)):
        row, result = normal(name, first_rate, 0.5, 85, start_at=start_at)
        first = Train(first_rate, 0.5, row["pa_first"])
        if when is None:
            event = off_edges(start_at + 300 * US)
        else:
            event = off_edges(first.fall(result.marked[when]) + 2 * US)
        second = placed(Train(second_rate, 0.25), event, round(0.3 * Train(second_rate, 0.25).period),
                        1100 * US)
        # the second train starts after the second START
        second.first += second.period * math.ceil((event - second.first) / second.period)
        _, fields = conversion_fields(second, event, 430)
        rows.append(case(name, "restart", start_at, first, 85, event_at=event, period2=second.period,
                         high2=second.high, pa2_first=second.first, target2=430,
                         end_at=fields["eoc_max"] + TAIL, **fields))

    # RST_N in the middle of the count and of the SAR
    for name, rate, when in (("reset_in_count", 1e6, None), ("reset_in_sar", 100e3, 5)):
        row, result = normal(name, rate, 0.5, 161, start_at=start_at)
        train = Train(rate, 0.5, row["pa_first"])
        event = start_at + 300 * US if when is None else train.fall(result.marked[when]) + 2 * US
        event = off_edges(event)
        rows.append(case(name, "reset", start_at, train, 161, hi=1, event_at=event,
                         end_at=event + 100 * US))
    return rows


def write_cases(path, rows):
    with open(path, "w") as handle:
        handle.write(f"cases {len(rows)}\n")
        for row in rows:
            handle.write(" ".join(str(row[field]) for field in FIELDS) + "\n")


def parse(text, expected_cases):
    """Figures from the testbench's log; anything short of a finished run is an error."""
    if "logic: done" not in text:
        raise RuntimeError("the testbench did not reach its last check")
    figures = {}
    for name in ("checks", "cases", "failures", "reset_unknowns"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"the log has {len(found)} lines for {name}")
        figures[name] = int(found[0])
    if figures["cases"] != expected_cases:
        raise RuntimeError(f"the testbench ran {figures['cases']} cases of {expected_cases}")
    failed = len(re.findall(r"^FAIL ", text, re.MULTILINE))
    if failed != figures["failures"]:
        raise RuntimeError(f"the log lists {failed} failures and counts {figures['failures']}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--cases", help="a case file to use in place of the model's")
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    os.makedirs(args.folder, exist_ok=True)

    cases_path = args.cases or os.path.join(args.folder, "cases.txt")
    if args.cases:
        with open(cases_path) as handle:
            header = handle.readline().split()
        if len(header) != 2 or header[0] != "cases" or not header[1].isdigit():
            print(f"error: {cases_path} has no case count", file=sys.stderr)
            return 1
        expected = int(header[1])
    else:
        rows = cases()
        write_cases(cases_path, rows)
        expected = len(rows)

    program = os.path.join(args.folder, "weydet_ctrl_tb.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", program, "-s", "weydet_ctrl_tb",
                            args.rtl, TESTBENCH], capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        print("error: Icarus could not compile the testbench", file=sys.stderr)
        return 1

    run = subprocess.run(["vvp", "-n", program, f"+cases={os.path.abspath(cases_path)}"],
                         capture_output=True, text=True, cwd=args.folder)
    with open(os.path.join(args.folder, "logic.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL ", "error", "reset test")):
            print(line)
    try:
        if run.returncode != 0:
            raise RuntimeError(f"vvp exited with {run.returncode}")
        figures = parse(run.stdout, expected)
    except RuntimeError as problem:
        print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"cases = {figures['cases']}")
    print(f"checks = {figures['checks']}")
    print(f"failures = {figures['failures']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
