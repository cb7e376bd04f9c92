"""weydet conversion model, fitted to block simulations at one corner."""

import itertools
import math

import numpy as np
from scipy.optimize import least_squares
from scipy.special import i0e
from scipy.stats import chi2

from . import control

BITS = 9
CODES = 1 << BITS
CARRIER_HZ = 2.4e9
OMEGA = 2 * math.pi * CARRIER_HZ
PORT_PEAK_AT_0DBM_V = 0.16
FULL_SCALE_LOW_V = 0.16
BOLTZMANN_OVER_Q = 8.617333e-5

# The comparator's residual stays at the specification's bound (comparator_offset, worst of
# 30): a mismatch sample of it costs about 45 CPU-s, and a 3-sigma bound from the few samples
# that fit the model bench would come out above 0.5 mV anyway.
COMPARATOR_RESIDUAL_V = 0.5e-3
NOISE_SIGMAS = 3
CONFIDENCE = 0.95

class ModelError(Exception):
    pass


def three_sigma_upper(values, confidence=CONFIDENCE):
    """3 sigma of the samples' spread, at the upper end of its confidence interval."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)):
        raise ModelError("a spread needs at least three finite samples")
    count = len(values)
    sigma = np.std(values, ddof=1)
    return float(3 * sigma * math.sqrt((count - 1) / chi2.ppf(1 - confidence, count - 1)))


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def log_i0(x):
    """ln I0(x), stable for large x."""
    x = np.abs(x)
    return np.log(i0e(x)) + x


def reference_peak(high):
    return FULL_SCALE_LOW_V * (1 + high)


def emf_from_dbm(pin_dbm):
    return PORT_PEAK_AT_0DBM_V * 10 ** (np.asarray(pin_dbm) / 20)


def reading_dbm(code, high):
    full_scale = FULL_SCALE_LOW_V * (1 + np.asarray(high))
    return 20 * np.log10((np.asarray(code) + 0.5) / CODES * full_scale / PORT_PEAK_AT_0DBM_V)


def divider(rate_hz):
    """The control's divider at a pulse rate; where the count can read either side of a
    limit, the larger divider, which leaves the longer rest between compared pulses."""
    rates = np.asarray(rate_hz, dtype=float)
    unique, index = np.unique(rates, return_inverse=True)
    chosen = np.array([max(control.divider_candidates(float(rate))) for rate in unique], float)
    return chosen[index].reshape(rates.shape)


# Attenuator and range nets

PAIRS = list(itertools.combinations_with_replacement(range(BITS), 2))


def code_features(codes):
    """1 and every product of two code bits (a bit with itself is the bit)."""
    codes = np.asarray(codes, dtype=np.int64)
    bits = ((codes[..., None] >> np.arange(BITS)) & 1).astype(float)
    products = [bits[..., i] * bits[..., j] for i, j in PAIRS]
    return np.stack([np.ones(codes.shape)] + products, axis=-1)


class Attenuator:
    """Tone at the tone base per volt of REFIN, and RF at the RF base per volt of EMF.

    The reference node is loaded by the ladder, so REFC / EMF = 1 / (1 + q(code)), where q is
    the host's impedance times the ladder's input admittance: quadratic in the code bits,
    because a leg's current depends on which other legs are on. The ladder's transfer from REFC
    to the base, r(code), is taken as quadratic in the bits too.
    """

    def __init__(self, raw):
        self.rf = {high: complex(raw["rf"][high]) for high in (0, 1)}
        self.loading = {}
        self.transfer = {}
        self.check_error = {}
        from .characterise import CHECK_CODES, FIT_CODES
        for high in (0, 1):
            table = raw["tone"][high]
            fit = np.array(FIT_CODES)
            tone = np.array([table[c][0] for c in FIT_CODES])
            refc = np.array([table[c][1] for c in FIT_CODES])
            features = code_features(fit)
            self.loading[high] = np.linalg.solve(features, 1 / refc - 1)
            self.transfer[high] = np.linalg.solve(features, tone / refc)
            check = np.array(CHECK_CODES)
            measured = np.array([table[c][0] for c in CHECK_CODES])
            error = np.abs(self.tone(high, check) - measured) / np.abs(measured)
            self.check_error[high] = float(np.max(error))

    def tone(self, high, codes):
        features = code_features(codes)
        refc = 1 / (1 + features @ self.loading[high])
        return refc * (features @ self.transfer[high])


# Detector pair, window and S/H

class Detector:
    """Held increment of each side against base amplitude, window and carrier phase."""

    def __init__(self, law, settling, delay, ripple, carry):
        self.law = law              # side: (gain, n)
        self.settling = settling    # side: (w0, tau)
        self.delay = delay          # (cosine, sine) parts of the release delay, s
        self.ripple = ripple        # side: (amplitudes, complex ripple at the S/H per base phase)
        self.carry = carry          # (fraction at release, time constant)
        self.vt = None

    def settled(self, side, amplitude):
        gain, n = self.law[side]
        scale = n * self.vt
        return gain * scale * log_i0(np.asarray(amplitude) / scale)

    def slope(self, side, amplitude):
        step = 1e-4
        return (self.settled(side, amplitude + step) - self.settled(side, amplitude - step)) / (2 * step)

    def settle(self, side, window, theta):
        w0, tau = self.settling[side]
        cosine, sine = self.delay
        effective = np.asarray(window) - (cosine * np.cos(theta) + sine * np.sin(theta))
        return np.where(effective > w0, 1 - np.exp(-(effective - w0) / tau), 0.0)

    def increment(self, side, amplitude, window, theta):
        return self.settled(side, amplitude) * self.settle(side, window, theta)

    def ripple_at(self, side, amplitude, phase):
        amplitudes, values = self.ripple[side]
        real = np.interp(amplitude, amplitudes, values.real)
        imag = np.interp(amplitude, amplitudes, values.imag)
        return np.real((real + 1j * imag) * np.exp(1j * phase))

    def carry_fraction(self, t_rest):
        fraction, tau = self.carry
        return fraction * np.exp(-np.maximum(np.asarray(t_rest), 0) / tau)


def lock_in(time, values, start, stop):
    """Complex carrier amplitude X over whole periods ending at stop: values ~ Re(X e^{jwt})."""
    period = 1 / CARRIER_HZ
    count = int((stop - start) / period)
    if count < 1:
        raise ModelError(f"no whole carrier period between {start:g} and {stop:g} s")
    first = stop - count * period
    mask = (time >= first) & (time < stop)
    if mask.sum() < 20 * count:
        raise ModelError(f"too few samples between {first:g} and {stop:g} s")
    selected = values[mask] - np.mean(values[mask])
    return 2 * np.mean(selected * np.exp(-1j * OMEGA * time[mask]))


def window_mean(time, values, start, stop):
    mask = (time >= start) & (time < stop)
    if mask.sum() < 5:
        raise ModelError(f"no samples between {start:g} and {stop:g} s")
    return float(np.mean(values[mask]))


def measure_bursts(time, columns, schedule):
    """Per burst and side: base phasor, rest, tracked level, held level and S/H ripple.

    The rest is taken just before the window opens, where the comparator's auto-zero
    stores it. The tracked level is the S/H's mean over whole carrier periods before the
    hold, and only stands for a settled window.
    """
    from .characterise import HOLD_TIME
    period = 1 / CARRIER_HZ
    bursts = []
    for start, hold in schedule:
        entry = {}
        for side in ("rf", "tn"):
            output = columns["sh" + side]
            rest = window_mean(time, output, start - 1.5e-9, start - 0.1e-9)
            count = int(3e-9 / period)
            tracked = window_mean(time, output, hold - 0.05e-9 - count * period, hold - 0.05e-9)
            held = float(np.interp(hold + 0.6 * HOLD_TIME, time, output))
            base = lock_in(time, columns["b" + side], start + 0.3e-9, hold - 0.05e-9)
            ripple = None
            if hold - start > 8e-9:
                ripple = lock_in(time, output, hold - 3e-9, hold - 0.05e-9)
            entry[side] = {"base": base, "rest": rest, "tracked": tracked - rest,
                           "held": held - rest, "ripple": ripple}
        bursts.append(entry)
    return bursts


def fit_detector(time, columns, temp_c):
    from .characterise import BURSTS, HOLD_TIME, REST_LAST, burst_schedule
    schedule, end = burst_schedule()
    bursts = measure_bursts(time, columns, schedule)
    vt = thermal_voltage(temp_c)
    settled = [i for i, burst in enumerate(BURSTS) if burst[1] > 8e-9]
    short = [i for i, burst in enumerate(BURSTS) if burst[1] <= 8e-9]

    # settled law per side, from the tracked level
    law = {}
    pedestal = {}
    for side in ("rf", "tn"):
        amplitude = np.array([abs(bursts[i][side]["base"]) for i in settled])
        increment = np.array([bursts[i][side]["tracked"] for i in settled])
        if np.any(increment <= 0):
            raise ModelError(f"{side}: a settled increment is not positive")

        def residual(p, amplitude=amplitude, increment=increment):
            scale = p[1] * vt
            return p[0] * scale * log_i0(amplitude / scale) / increment - 1

        solution = least_squares(residual, [1.0, 1.0], bounds=([0.3, 0.5], [2.0, 3.0]))
        law[side] = tuple(solution.x)
        # the hold step against the level held, which both sides share at balance
        held = np.array([bursts[i][side]["held"] for i in settled])
        pedestal[side] = np.polyfit(increment, held - increment, 1)
    detector = Detector(law, None, None, None, None)
    detector.vt = vt

    # settling of each side and the release delay that the carrier phase sets
    rows = []
    for i in short:
        window = BURSTS[i][1]
        for number, side in enumerate(("rf", "tn")):
            base = bursts[i][side]["base"]
            theta = np.angle(base) + OMEGA * schedule[i][0]
            held = bursts[i][side]["held"]
            level = held - np.polyval(pedestal[side], held)
            rows.append((window, theta, level / detector.settled(side, abs(base)), number))
    rows = np.array(rows)

    def settling_residual(p):
        w0 = np.where(rows[:, 3] == 0, p[0], p[1])
        tau, cosine, sine = p[2:]
        effective = rows[:, 0] - (cosine * np.cos(rows[:, 1]) + sine * np.sin(rows[:, 1]))
        model = np.where(effective > w0, 1 - np.exp(-(effective - w0) / tau), 0.0)
        return model - rows[:, 2]

    solution = least_squares(settling_residual, [0.5e-9, 0.5e-9, 1.5e-9, 0, 0],
                             x_scale=[1e-9] * 5,
                             bounds=([-2e-9, -2e-9, 0.1e-9, -1e-9, -1e-9],
                                     [3e-9, 3e-9, 10e-9, 1e-9, 1e-9]))
    detector.settling = {"rf": (solution.x[0], solution.x[2]),
                         "tn": (solution.x[1], solution.x[2])}
    detector.delay = tuple(solution.x[3:])
    settling_rms = float(np.sqrt(np.mean(settling_residual(solution.x) ** 2)))

    # S/H ripple per unit base phase, against base amplitude
    ripple = {}
    for side in ("rf", "tn"):
        order = sorted(settled, key=lambda i: abs(bursts[i][side]["base"]))
        amplitudes = np.array([abs(bursts[i][side]["base"]) for i in order])
        values = np.array([bursts[i][side]["ripple"] * abs(bursts[i][side]["base"])
                           / bursts[i][side]["base"] for i in order])
        ripple[side] = (amplitudes, values)
    detector.ripple = ripple

    # carry-over: the S/H's return to rest after the last and largest burst
    last = len(schedule) - 1
    release = schedule[last][1] + HOLD_TIME
    output = columns["shrf"]
    mask = (time > release + 1e-9) & (time < end - 0.1e-9)
    span = time[mask] - release

    def carry_residual(p):
        return p[0] * np.exp(-span / p[1]) + p[2] - output[mask]

    guess = [float(output[mask][0] - output[mask][-1]), 2e-9, float(output[mask][-1])]
    solution = least_squares(carry_residual, guess, x_scale=[0.01, 1e-9, 0.1],
                             bounds=([-1, 0.1e-9, -2], [1, 20e-9, 2]))
    fraction = abs(solution.x[0]) / bursts[last]["rf"]["held"]
    detector.carry = (fraction, solution.x[1])

    report = {"settling_rms": settling_rms, "bursts": bursts,
              "pedestal": {side: tuple(pedestal[side]) for side in pedestal}}
    return detector, report


class Parameters:
    """Every term of the model at one corner, from the characterisation's raw results."""

    def __init__(self, raw):
        self.corner = raw["corner"]
        self.vdd = raw["vdd"]
        self.temp = raw["temp"]
        self.attenuator = Attenuator(raw["attenuator"])
        time, columns = raw["detector"]
        self.detector, self.detector_report = fit_detector(time, columns, raw["temp"])
        phases = raw["phases"]
        self.t_window = phases["t_w"]
        self.t_hold = phases["t_hold"]
        self.t_strobe = phases["t_strobe"]
        self.t_release = phases["t_release"]
        # droop over the hold: the release follows READY, so the hold lasts to the strobe
        # whatever the pulse rate
        self.droop_v = abs(raw["droop"]["droop_mv"]) * 1e-3 * (self.t_strobe - self.t_hold) / 20e-6
        # noise and pair mismatch from the model bench's own runs; without them the model
        # has no random terms
        self.noise_density = self.clamp_sigma = self.carrier_density = None
        noise = raw.get("noise")
        if noise is not None:
            frequency, blanked = noise["front"][0], noise["front"][1]["density"]
            opened = np.interp(frequency, noise["window"][0], noise["window"][1]["density"])
            preamp = np.interp(frequency, noise["preamp"][0], noise["preamp"][1]["density"])
            front = np.maximum(blanked, opened)
            self.noise_density = (frequency,
                                  np.sqrt(front ** 2 + (preamp / noise["preamp_gain"]) ** 2))
            self.clamp_sigma = noise["clamp_v"] / noise["clamp_share"]
            self.carrier_density = noise["carrier_density"]
        offsets = raw.get("pair_offsets_mv")
        self.pair_samples = None if offsets is None else len(offsets)
        self.pair_3sigma_v = None if offsets is None else 1e-3 * three_sigma_upper(offsets)

    def noise_sigma(self, interval):
        """Noise of one comparison at the S/H outputs: the hold sample less the auto-zero
        sample taken interval earlier, from the .noise densities (an estimate: ngspice has no
        periodic noise analysis)."""
        frequency, density = self.noise_density
        interval = np.atleast_1d(np.asarray(interval, dtype=float))
        grid = np.geomspace(max(interval.min(), 1e-10), max(interval.max(), 2e-10) * 1.01, 40)
        weight = 2 * (1 - np.cos(2 * np.pi * frequency[None, :] * grid[:, None]))
        sigma = np.sqrt(np.trapezoid(density[None, :] ** 2 * weight, frequency, axis=1))
        return np.interp(interval, grid, sigma)

    def mixed_sigma(self, amplitude, window):
        """Noise at the bases near the carrier, mixed down by the detector. Its in-phase part
        has twice the bases' density, and the window's settling filters it from release."""
        tau = self.detector.settling["rf"][1]
        window = np.maximum(np.asarray(window, dtype=float), 0)
        bandwidth = (1 - np.exp(-2 * window / tau)) / (4 * tau)
        return self.detector.slope("rf", amplitude) * self.carrier_density * np.sqrt(2 * bandwidth)

    def terms(self, amplitude, window, theta):
        """Each random term as a 3-sigma offset at the S/H outputs, and the slope there."""
        if self.pair_3sigma_v is None or self.noise_density is None:
            raise ModelError("no noise or mismatch runs at this corner")
        detector = self.detector
        slope = detector.slope("rf", amplitude) * detector.settle("rf", window, theta)
        shape = np.shape(window)
        noise = np.sqrt(self.noise_sigma(window).reshape(shape) ** 2 + self.clamp_sigma ** 2
                        + self.mixed_sigma(amplitude, window) ** 2)
        return {"slope": slope, "pair": self.pair_3sigma_v * slope,
                "comparator": COMPARATOR_RESIDUAL_V * np.ones(shape),
                "noise": NOISE_SIGMAS * noise}

    def random_offset(self, amplitude, window, theta):
        """Root sum square of the random terms at the S/H outputs."""
        terms = self.terms(amplitude, window, theta)
        return np.sqrt(terms["pair"] ** 2 + terms["comparator"] ** 2 + terms["noise"] ** 2)


def convert(params, pin_dbm, high, rate_hz, duty, phase, divide, offset_sign=0):
    """Code of a whole conversion, by the control's sequence, for arrays of conditions.

    phase is the carrier phase at the window's release on a compared pulse. divide is the
    divider, 1 with TEST_DIV1. offset_sign adds the random terms' root sum square to the
    decision with that sign.
    """
    pin_dbm, high, rate_hz, duty, phase, divide = np.broadcast_arrays(
        *[np.asarray(x, dtype=float) for x in (pin_dbm, high, rate_hz, duty, phase, divide)])
    if np.any(rate_hz <= 0) or np.any(duty <= 0) or np.any(duty >= 1):
        raise ModelError("pulse rate and duty must be positive, duty under 1")
    detector = params.detector
    burst = duty / rate_hz
    window = burst - params.t_window + params.t_hold
    t_rest = divide / rate_hz - burst - params.t_release + params.t_window
    carry = detector.carry_fraction(t_rest)
    hold_phase = phase + OMEGA * window
    high_index = high.astype(int)

    rf = np.where(high_index == 1, params.attenuator.rf[1], params.attenuator.rf[0])
    rf_base = np.abs(rf) * emf_from_dbm(pin_dbm)
    rf_angle = np.angle(rf) - math.pi / 2            # the RF EMF is sin(wt)
    rf_theta = phase + rf_angle
    rf_increment = detector.increment("rf", rf_base, window, rf_theta)
    rf_ripple = detector.ripple_at("rf", rf_base, hold_phase + rf_angle)
    random_offset = 0.0
    if offset_sign:
        random_offset = offset_sign * params.random_offset(rf_base, window, rf_theta)

    code = np.zeros(pin_dbm.shape, dtype=np.int64)
    previous_rf = np.zeros(pin_dbm.shape)
    previous_tone = np.zeros(pin_dbm.shape)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        tone = np.empty(pin_dbm.shape, dtype=complex)
        for value in (0, 1):
            chosen = high_index == value
            if chosen.any():
                tone[chosen] = params.attenuator.tone(value, trial[chosen])
        tone_base = np.abs(tone) * reference_peak(high)
        tone_angle = np.angle(tone)                  # REFIN is cos(wt), 90 degrees ahead
        tone_increment = detector.increment("tn", tone_base, window, phase + tone_angle)
        tone_ripple = detector.ripple_at("tn", tone_base, hold_phase + tone_angle)
        first = bit == BITS - 1
        rf_held = rf_increment + rf_ripple - (0 if first else 1) * carry * previous_rf
        tone_held = tone_increment + tone_ripple - (0 if first else 1) * carry * previous_tone
        keep = rf_held - tone_held - params.droop_v + random_offset > 0
        code = np.where(keep, trial, code)
        previous_rf = rf_increment
        previous_tone = tone_increment
    return code


def conversion_error_db(params, pin_dbm, high, rate_hz, duty, phase, divide, offset_sign=0):
    code = convert(params, pin_dbm, high, rate_hz, duty, phase, divide, offset_sign)
    return reading_dbm(code, high) - np.asarray(pin_dbm, dtype=float), code


# The sweep of the specification's model row

RANGES = {0: (-10.0, 0.0), 1: (-4.0, 6.0)}
POWER_STEP_DB = 0.25
RATES_HZ = np.unique(np.concatenate([
    np.geomspace(50e3, 10e6, 12),
    [157e3, 163e3, 630e3, 650e3, 2.52e6, 2.6e6]]))
DUTIES = np.array([0.05, 0.1, 0.2, 0.35, 0.5])
PHASES = np.arange(8) * 2 * math.pi / 8


def worst_signed(errors, axis=None):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    index = np.argmax(np.abs(errors), axis=axis)
    if axis is None:
        return float(errors.ravel()[index])
    return np.take_along_axis(errors, np.expand_dims(index, axis), axis).squeeze(axis)


def sweep(params, signs=(0, 1, -1)):
    """Worst signed error over both ranges, every rate, duty and carrier phase.

    Returns the worst case, the worst case of each range and sign, and a table of the worst
    signed error at each rate and duty (over power, phase and sign) for each range.
    """
    worst = None
    details = []
    table = {}
    for high, (low, top) in RANGES.items():
        powers = np.arange(low, top + 1e-9, POWER_STEP_DB)
        grid = np.meshgrid(powers, RATES_HZ, DUTIES, PHASES, indexing="ij")
        pin, rate, duty, phase = (g.ravel() for g in grid)
        divide = divider(rate)
        signed = []
        for sign in signs:
            error, code = conversion_error_db(params, pin, high, rate, duty, phase, divide, sign)
            index = int(np.argmax(np.abs(error)))
            case = {"hi": high, "pin_dbm": float(pin[index]), "rate_hz": float(rate[index]),
                    "duty": float(duty[index]), "phase": float(phase[index]),
                    "sign": sign, "err_db": float(error[index]), "code": int(code[index])}
            details.append(case)
            signed.append(error.reshape(grid[0].shape))
            if worst is None or abs(case["err_db"]) > abs(worst["err_db"]):
                worst = case
        shape = grid[0].shape
        systematic = signed[0].transpose(1, 2, 0, 3).reshape(shape[1], shape[2], -1)
        every = np.stack(signed).transpose(2, 3, 0, 1, 4).reshape(shape[1], shape[2], -1)
        table[high] = {"systematic": worst_signed(systematic, axis=2),
                       "with_random": worst_signed(every, axis=2)}
    return worst, details, table


def transfer(params, high, rate_hz=1e6, duty=0.5, phase=0.0):
    """Code against port power across a range and 2 dB beyond, without the random terms."""
    low, top = RANGES[high]
    powers = np.arange(low - 2, top + 2 + 1e-9, 0.25)
    code = convert(params, powers, high, rate_hz, duty, phase, divider(rate_hz))
    return powers, code
