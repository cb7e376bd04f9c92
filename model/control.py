"""Event model of the weydet conversion control, edge for edge as in rtl/weydet_ctrl.sv."""

import math
from dataclasses import dataclass

import numpy as np

CLOCK_PERIOD = 20e-6
WAKE_EDGES = 2
OPEN_EDGE = 3
WATCHDOG_EDGES = 50
WINDOW_PERIODS = 25
SYNC_PULSES = 2
READY_DELAY = 25e-9
SAR_BITS = 9
DIVIDERS = (1, 4, 16, 64)


@dataclass
class Conversion:
    count: int
    divider: int
    sar_hz: float
    sar_clocks: int
    code: int
    reading_s: float
    eoc_s: float
    error: bool
    marked: list


def limits(window_periods=WINDOW_PERIODS):
    """Pulse counts that a 160, 640 and 2560 kHz train gives in the window."""
    _check_window(window_periods)
    first = window_periods * 16 // 5
    return (first, 4 * first, 16 * first)


def divider(count, window_periods=WINDOW_PERIODS):
    """A count on a limit takes the larger divider."""
    if count < 0 or int(count) != count:
        raise ValueError(f"pulse count {count} is not a count")
    chosen = DIVIDERS[0]
    for limit, larger in zip(limits(window_periods), DIVIDERS[1:]):
        if count >= limit:
            chosen = larger
    return chosen


def count_candidates(rate_hz, window_periods=WINDOW_PERIODS):
    """The one-pulse ambiguity: a window of length L holds floor(L f) or ceil(L f) pulses."""
    _check_rate(rate_hz)
    _check_window(window_periods)
    pulses = rate_hz * window_periods * CLOCK_PERIOD
    nearest = round(pulses)
    if abs(pulses - nearest) < 1e-9:
        return (nearest,)
    return (math.floor(pulses), math.ceil(pulses))


def divider_candidates(rate_hz, window_periods=WINDOW_PERIODS):
    return tuple(sorted({divider(n, window_periods) for n in count_candidates(rate_hz, window_periods)}))


def clock_edge(number, clock_delay):
    """Time of the CLK50K rising edge that a conversion counts as edge number (1 is the first after START)."""
    return clock_delay + (number - 1) * CLOCK_PERIOD


def watchdog_time(clock_delay):
    return clock_edge(WATCHDOG_EDGES, clock_delay)


def sar(target):
    """SAR clocks to EOC and CODE: clock 1 sets the MSB trial, the last one latches CODE.

    The comparator keeps a trial bit when the RF is at least the tone, that is trial <= target.
    """
    trial = pointer = 0
    clock = 0
    while clock < 4 * SAR_BITS:
        clock += 1
        if pointer == 0:
            trial = pointer = 1 << (SAR_BITS - 1)
            continue
        kept = trial if trial <= target else trial & ~pointer
        if pointer == 1:
            return clock, kept
        pointer >>= 1
        trial = kept | pointer
    raise RuntimeError("the SAR never latched CODE")


def convert(rate_hz, duty, pulse_delay, clock_delay, target=0, window_periods=WINDOW_PERIODS,
            divide_by_one=False, ready_delay=READY_DELAY):
    """One conversion from START at time 0.

    PA_EN rises at pulse_delay + i / rate_hz for every integer i, and the first CLK50K rising
    edge after START comes at clock_delay. Times are in seconds from START.
    """
    _check_rate(rate_hz)
    _check_window(window_periods)
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty} is outside (0, 1)")
    if not 0 < clock_delay <= CLOCK_PERIOD:
        raise ValueError(f"clock delay {clock_delay} is outside (0, {CLOCK_PERIOD}]")
    if not 0 <= target < (1 << SAR_BITS) or int(target) != target:
        raise ValueError(f"target code {target} is outside 0 to {(1 << SAR_BITS) - 1}")
    if not math.isfinite(pulse_delay):
        raise ValueError(f"pulse delay {pulse_delay} is not finite")
    period = 1.0 / rate_hz
    high = duty * period

    def first_rise_after(time):
        return math.floor((time - pulse_delay) / period) + 1

    def fall(index):
        return pulse_delay + index * period + high

    # Rate count, or divide-by-one from the first falling edge once awake
    if divide_by_one:
        count = 0
        chosen = 1
        awake = first_rise_after(clock_edge(WAKE_EDGES, clock_delay) - high)
        first_marked = awake + 1
    else:
        opened = clock_edge(OPEN_EDGE, clock_delay)
        closed = clock_edge(OPEN_EDGE + window_periods, clock_delay)
        count = first_rise_after(closed) - first_rise_after(opened)
        chosen = divider(count, window_periods)
        ready = first_rise_after(closed) + SYNC_PULSES
        first_marked = ready + 1

    # Marked pulses and SAR clocks
    clock_number, code = sar(target)
    marked = [first_marked + k * chosen for k in range(clock_number)]
    # The watchdog ends the conversion first when the tenth clock would come after it.
    reading = fall(marked[-1]) + ready_delay
    limit = watchdog_time(clock_delay)
    error = reading > limit
    eoc = reading
    if error:
        clock_number = sum(fall(index) + ready_delay < limit for index in marked)
        eoc = limit
    return Conversion(count=count, divider=chosen, sar_hz=rate_hz / chosen, sar_clocks=clock_number,
                      code=code, reading_s=reading, eoc_s=eoc, error=error, marked=marked)


def sweep_rates(low=50e3, high=10e6, points=121, band_points=8, window_periods=WINDOW_PERIODS):
    """Log grid plus dense points on both sides of every divider boundary."""
    _check_window(window_periods)
    if not 0 < low < high:
        raise ValueError(f"rate range {low} to {high} is empty")
    rates = set(np.geomspace(low, high, points).tolist())
    for boundary in (160e3, 640e3, 2560e3):
        if not low < boundary < high:
            continue
        # the ambiguous band is one pulse of the count wide, so sample inside it and beyond
        band = 1.0 / (window_periods * CLOCK_PERIOD * boundary)
        for share in np.linspace(-2 * band, 2 * band, 4 * band_points + 1):
            rates.add(boundary * (1 + share))
        # just inside and outside both ends of the band, where the SAR clock is at its extremes
        for end in (1 - band, 1.0):
            for step in (-1e-5, 1e-5):
                rates.add(boundary * end * (1 + step))
    return np.array(sorted(rates))


def extremes(results):
    """Slowest and fastest SAR clock, SAR clocks to EOC and latest reading over any order of results.

    A conversion that the watchdog ends counts with the clocks it got, and with the time its
    tenth clock would have taken.
    """
    if len(results) == 0:
        raise ValueError("no conversions to judge")
    sar = np.array([result.sar_hz for result in results], dtype=float)
    clocks = np.array([result.sar_clocks for result in results])
    eoc = np.array([result.reading_s for result in results], dtype=float)
    if not (np.all(np.isfinite(sar)) and np.all(np.isfinite(eoc))):
        raise ValueError("a conversion has no finite SAR clock or EOC time")
    worst_clocks = clocks.min() if clocks.min() != 10 else clocks.max()
    return {"sar_khz_min": sar.min() / 1e3, "sar_khz_max": sar.max() / 1e3,
            "eoc_clocks": int(worst_clocks), "first_ms": eoc.max() * 1e3}


def _check_rate(rate_hz):
    if not (isinstance(rate_hz, (int, float, np.floating)) and math.isfinite(rate_hz) and rate_hz > 0):
        raise ValueError(f"pulse rate {rate_hz} is not a positive rate")


def _check_window(window_periods):
    if int(window_periods) != window_periods or window_periods < 1:
        raise ValueError(f"window of {window_periods} periods is not a whole number of periods")
