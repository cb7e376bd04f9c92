import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import analog, characterise  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# Lock-in and windows

def test_lock_in_reads_amplitude_and_phase_of_a_known_carrier():
    time = np.arange(0, 10e-9, 2e-12)
    values = 0.8 + 0.05 * np.sin(analog.OMEGA * time + 0.3)
    phasor = analog.lock_in(time, values, 1e-9, 9e-9)
    assert abs(phasor) == pytest.approx(0.05, rel=2e-3)
    # sin(x + 0.3) = Re(e^{j(x + 0.3 - pi/2)})
    assert np.angle(phasor) == pytest.approx(0.3 - math.pi / 2, abs=0.01)


def test_lock_in_ignores_the_mean_level():
    time = np.arange(0, 10e-9, 5e-12)
    phasor = analog.lock_in(time, np.full(time.shape, 0.9), 1e-9, 8.9e-9)
    assert abs(phasor) < 1e-6


def test_lock_in_needs_a_whole_period():
    time = np.arange(0, 1e-9, 5e-12)
    with pytest.raises(analog.ModelError):
        analog.lock_in(time, np.zeros(time.shape), 0.5e-9, 0.7e-9)


# Detector law and reading

def test_settled_law_is_square_near_zero_and_linear_at_large_amplitude():
    detector = analog.Detector({"rf": (1.0, 1.0)}, None, None, None, None)
    detector.vt = analog.thermal_voltage(27)
    small = detector.settled("rf", np.array([2e-3, 4e-3]))
    assert small[1] / small[0] == pytest.approx(4, rel=0.01)
    large = detector.settled("rf", np.array([0.4, 0.5]))
    assert (large[1] - large[0]) / 0.1 == pytest.approx(1, abs=0.05)


def test_reading_of_the_middle_code_steps():
    # code 161 in the high range reads -4 dBm, 322 in the low range -4 dBm as well
    assert analog.reading_dbm(161, 1) == pytest.approx(-4.0, abs=0.01)
    assert analog.reading_dbm(322, 0) == pytest.approx(-4.0, abs=0.03)
    assert analog.reading_dbm(511, 0) > analog.reading_dbm(255, 0)


@pytest.mark.parametrize("rate, expected", [(50e3, 1), (158.1e3, 4), (1e6, 16), (2.57e6, 64),
                                            (10e6, 64)])
def test_divider_after_the_rate_count(rate, expected):
    assert int(analog.divider(rate)) == expected


# Quadratic code features

def test_code_features_hold_single_bits_and_pairs():
    features = analog.code_features(np.array([0, 1, 3]))
    assert features.shape == (3, 46)
    assert features[0].sum() == 1
    assert features[1].sum() == 2
    assert features[2].sum() == 4


# Worst case of the sweep, whatever the order

class Flat:
    """Parameters whose detector and attenuator are ideal, with a fixed tone gain."""

    def __init__(self, tone_gain):
        self.tone_gain = tone_gain

    def tone(self, high, codes):
        return self.tone_gain * np.asarray(codes) / analog.CODES * 0.5 * (1 - 0.6 * high)


def ideal_parameters(tone_gain=1.0):
    params = analog.Parameters.__new__(analog.Parameters)
    attenuator = analog.Attenuator.__new__(analog.Attenuator)
    attenuator.rf = {0: 0.5 + 0j, 1: 0.2 + 0j}
    attenuator.tone = Flat(tone_gain).tone
    detector = analog.Detector({"rf": (1.0, 1.0), "tn": (1.0, 1.0)},
                               {"rf": (0.0, 1e-9), "tn": (0.0, 1e-9)}, (0.0, 0.0),
                               {side: (np.array([0.01, 0.2]), np.zeros(2, complex))
                                for side in ("rf", "tn")}, (0.0, 1e-9))
    detector.vt = analog.thermal_voltage(27)
    params.attenuator = attenuator
    params.detector = detector
    params.t_window, params.t_hold, params.t_strobe, params.t_release = 2.5e-9, 0.4e-9, 5e-9, 11e-9
    params.droop_v = 0.0
    frequency = np.geomspace(1e3, 2e10, 200)
    params.noise_density = (frequency, np.full(frequency.shape, 1e-12))
    params.clamp_sigma = 0.0
    params.carrier_density = 0.0
    params.pair_3sigma_v = 0.0
    return params


def test_ideal_model_converts_within_half_an_lsb():
    params = ideal_parameters()
    error, code = analog.conversion_error_db(params, np.array([-4.0, 2.0]), 1, 1e6, 0.5, 0.0, 16)
    assert list(code) == [161, 322]
    assert np.all(np.abs(error) < 0.03)


def test_weak_tone_reads_high_and_strong_tone_low():
    weak = analog.conversion_error_db(ideal_parameters(0.9), -4.0, 1, 1e6, 0.5, 0.0, 16)[0]
    strong = analog.conversion_error_db(ideal_parameters(1.1), -4.0, 1, 1e6, 0.5, 0.0, 16)[0]
    assert float(weak) == pytest.approx(20 * math.log10(1 / 0.9), abs=0.06)
    assert float(strong) == pytest.approx(20 * math.log10(1 / 1.1), abs=0.06)


def test_model_rejects_a_garbled_condition():
    with pytest.raises(analog.ModelError):
        analog.convert(ideal_parameters(), -4.0, 1, 0.0, 0.5, 0.0, 1)
    with pytest.raises(analog.ModelError):
        analog.convert(ideal_parameters(), -4.0, 1, 1e6, -0.1, 0.0, 1)


@pytest.mark.parametrize("gains", [(0.9, 1.05), (1.05, 0.9)])
def test_sweep_reports_the_largest_error_with_its_sign(gains, monkeypatch):
    # the low range reads with the first tone gain, the high range with the second
    first, second = (ideal_parameters(g) for g in gains)
    params = ideal_parameters()
    params.attenuator.tone = lambda high, codes: (first if high == 0 else second) \
        .attenuator.tone(high, codes)
    monkeypatch.setattr(analog, "RATES_HZ", np.array([1e6]))
    monkeypatch.setattr(analog, "DUTIES", np.array([0.5]))
    monkeypatch.setattr(analog, "PHASES", np.array([0.0]))
    monkeypatch.setattr(analog, "COMPARATOR_RESIDUAL_V", 0.0)
    monkeypatch.setattr(analog, "NOISE_SIGMAS", 0)
    worst, _, _ = analog.sweep(params)
    assert worst["err_db"] == pytest.approx(20 * math.log10(1 / 0.9), abs=0.1)
    assert worst["hi"] == gains.index(0.9)


# Reading the block runs

def test_attenuator_file_that_is_garbled_fails(tmp_path):
    path = tmp_path / "attenuator.txt"
    path.write_text("rf 0 0.7 -0.1\ntone 0 0 0.1 banana 0.9 0.0\n")
    with pytest.raises(characterise.SimulationError):
        characterise.read_attenuator(path)


def test_attenuator_file_with_a_missing_code_fails(tmp_path):
    path = tmp_path / "attenuator.txt"
    lines = ["rf 0 0.7 -0.1", "rf 1 0.3 -0.05"]
    for high in (0, 1):
        for code in characterise.FIT_CODES + characterise.CHECK_CODES[:-1]:
            lines.append(f"tone {high} {code} 0.1 0.0 0.95 0.0")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(characterise.SimulationError):
        characterise.read_attenuator(path)


def test_pairs_file_needs_every_name(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text("t_w 2.5e-9\n")
    with pytest.raises(characterise.SimulationError):
        characterise.read_pairs(path, ("t_w", "t_hold"))
    path.write_text("t_w 2.5e-9\nt_hold nan\n")
    with pytest.raises(characterise.SimulationError):
        characterise.read_pairs(path, ("t_w", "t_hold"))
    assert characterise.read_pairs(os.path.join(CASES, "model_phases.txt"),
                                   ("t_w", "t_hold"))["t_w"] == pytest.approx(2.48832e-9)


def test_waveform_file_with_too_few_columns_fails(tmp_path):
    path = tmp_path / "detector.txt"
    np.savetxt(path, np.zeros((200, 4)))
    with pytest.raises(characterise.SimulationError):
        characterise.read_wrdata(path, characterise.DETECTOR_COLUMNS)


def test_corner_outside_signoff_fails():
    with pytest.raises(characterise.SimulationError):
        characterise.Corner({})


@pytest.mark.parametrize("values, expected", [([0.2, -0.5, 0.4], -0.5), ([-0.2, 0.5, -0.4], 0.5),
                                              ([0.5, -0.2], 0.5), ([-0.2, 0.5], 0.5)])
def test_worst_signed_keeps_the_sign_in_either_order(values, expected):
    assert analog.worst_signed(values) == expected
    table = np.array([values, values[::-1]])
    assert list(analog.worst_signed(table, axis=1)) == [expected, expected]


# Random terms from block simulations

def test_three_sigma_upper_of_a_known_spread():
    # two samples each of -1 and +1: sample sigma 1.155, and the upper 95% bound is 2.92 times
    # that at n = 4
    values = [-1.0, 1.0, -1.0, 1.0]
    sigma = np.std(values, ddof=1)
    assert analog.three_sigma_upper(values) == pytest.approx(3 * sigma * 2.920, rel=2e-3)
    assert analog.three_sigma_upper([2 * v for v in values]) == pytest.approx(
        2 * analog.three_sigma_upper(values))


def test_three_sigma_upper_ignores_the_mean_and_the_order():
    values = [0.1, -0.3, 0.25, 0.05, -0.1]
    shifted = [v + 5 for v in values]
    assert analog.three_sigma_upper(shifted) == pytest.approx(analog.three_sigma_upper(values))
    assert analog.three_sigma_upper(values[::-1]) == pytest.approx(analog.three_sigma_upper(values))


@pytest.mark.parametrize("values", [[0.1, 0.2], [0.1, float("nan"), 0.3], []])
def test_three_sigma_upper_needs_three_finite_samples(values):
    with pytest.raises(analog.ModelError):
        analog.three_sigma_upper(values)


def test_random_terms_need_the_pair_runs():
    params = ideal_parameters()
    params.pair_3sigma_v = None
    with pytest.raises(analog.ModelError):
        params.terms(0.04, 3e-9, 0.0)


def test_mixed_noise_grows_with_the_window_and_the_density():
    params = ideal_parameters()
    params.carrier_density = 1e-9
    short, long = params.mixed_sigma(0.1, np.array([0.2e-9, 20e-9]))
    assert short < long
    # settled: slope x density x sqrt(2 / (4 tau)), with tau = 1 ns
    slope = params.detector.slope("rf", 0.1)
    assert long == pytest.approx(slope * 1e-9 * math.sqrt(0.5e9), rel=1e-3)


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear
.temp 27
"""


class HeaderCorner:
    def __init__(self, folder, text):
        self.folder = folder
        self.header = folder / "header.spice"
        self.header.write_text(text)


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed(tmp_path):
    path = characterise.mismatch_header(HeaderCorner(tmp_path, HEADER), 7)
    text = path.read_text()
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert "cap_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert ".option seed=7 method=gear" in text


def test_mismatch_header_of_a_garbled_header_fails(tmp_path):
    with pytest.raises(characterise.SimulationError):
        characterise.mismatch_header(HeaderCorner(tmp_path, HEADER.replace("hbt_typ", "nokit")), 3)
    with pytest.raises(characterise.SimulationError):
        characterise.mismatch_header(HeaderCorner(tmp_path, HEADER.replace(".option seed=1", ".option")), 3)


def test_a_derived_deck_needs_every_text_it_changes():
    assert characterise.edited("vbl 0 1\nquit", ("vbl 0 1", "vbl 0 0")) == "vbl 0 0\nquit"
    with pytest.raises(ValueError):
        characterise.edited("vbl 0 1\nquit", ("vbl 0 1", "vbl 0 0"), ("nokit", "x"))
