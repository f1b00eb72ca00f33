import numpy as np
import pytest
from scipy.optimize import brentq

from pinstack import measure
from pinstack.measure import MeasureError
from signals import stepped_tanh

# Mixed-mode vector (d1, d2, c1, c2) from single-ended (inp, inn, outp, outn)
MODES = np.array(
    [[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]
) / np.sqrt(2)


def single_ended(sdd, scc):
    mixed = np.zeros((len(sdd), 4, 4), dtype=complex)
    mixed[:, 0:2, 0:2] = sdd
    mixed[:, 2:4, 2:4] = scc
    return MODES.T @ mixed @ MODES


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def band_pass(freq, gain=10.0, f_low=10e6, f_high=3e9):
    s = 1j * freq
    return gain * (s / f_low) / ((1 + s / f_low) * (1 + s / f_high))


def tanh_one_db(first=0.02, gain=8.0, vsat=0.5):
    """Input and output 1-dB points (dBm) relative to the gain at the first amplitude."""
    theta = 2 * np.pi * np.arange(4096) / 4096

    def gain_db(amplitude):
        out = vsat * np.tanh(gain * amplitude * np.sin(theta) / vsat)
        return 20 * np.log10(2 * abs(np.fft.rfft(out)[1]) / 4096 / amplitude)

    small = gain_db(first)
    amplitude = brentq(lambda a: gain_db(a) - small + 1, first, 1.0)
    pin = 10 * np.log10(amplitude**2 / 200 / 1e-3)
    return pin, pin + small - 1, small


# Frequency response

def test_band_pass_corners():
    freq = np.logspace(6, np.log10(20e9), 90)
    figures = measure.ac_figures(freq, band_pass(freq))

    bandwidth, centre = 10e6 + 3e9, 10e6 * 3e9
    f_high = bandwidth / 2 + np.sqrt(bandwidth**2 / 4 + centre)
    f_low = f_high - bandwidth
    assert figures["f_high_hz"] == pytest.approx(f_high, rel=0.01)
    assert figures["f_low_hz"] == pytest.approx(f_low, rel=0.01)
    assert figures["peak_db"] == pytest.approx(20 * np.log10(10 * 3e9 / bandwidth), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(abs(band_pass(1e9))), abs=0.02)


def test_lower_corner_is_the_one_next_to_the_peak():
    # A low-frequency shelf that dips below the -3 dB level at a few MHz
    freq = np.logspace(6, np.log10(20e9), 90)
    magnitude = lambda f: abs(band_pass(f, f_low=30e6)) + 9 / abs(1 + 1j * f / 1.5e6)
    figures = measure.ac_figures(freq, magnitude(freq))

    level = 10 ** (figures["peak_db"] / 20) / np.sqrt(2)
    f_low = brentq(lambda f: magnitude(f) - level, 6e6, 1e8)
    assert magnitude(1e6) > level
    assert figures["f_low_hz"] == pytest.approx(f_low, rel=0.01)


def test_flatness_of_a_low_shelf():
    # a 2 dB shelf below 50 MHz over a flat band, as when the Rf loop opens in the band
    freq = np.logspace(6, np.log10(20e9), 200)
    shelf = 10 ** (2 / 20)
    gain = band_pass(freq, f_low=2e6) * (1 + (shelf - 1) / (1 + 1j * freq / 50e6))
    figures = measure.ac_figures(freq, gain)
    assert figures["flatness_db"] == pytest.approx(
        figures["peak_db"] - 20 * np.log10(abs(band_pass(1e9, f_low=2e6))), abs=0.02)
    assert 2.0 < figures["flatness_db"] < 2.5
    flat = measure.ac_figures(freq, band_pass(freq, f_low=2e6))
    assert flat["flatness_db"] == pytest.approx(20 * np.log10(10 / abs(band_pass(1e9, f_low=2e6))), abs=0.02)


def test_high_pass_has_no_upper_corner():
    freq = np.logspace(6, np.log10(20e9), 60)
    gain = (1j * freq / 10e6) / (1 + 1j * freq / 10e6)
    with pytest.raises(MeasureError, match="above the peak"):
        measure.ac_figures(freq, gain)


def test_gain_outside_sweep():
    freq = np.logspace(6, 8.5, 40)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.ac_figures(freq, band_pass(freq, f_low=5e6, f_high=50e6))


# Loop gain

def two_pole(freq, dc_gain=1000.0, pole1=10e3, pole2=20e6):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_two_pole_phase_margin():
    freq = np.logspace(2, 9, 141)
    figures = measure.loop_figures(freq, two_pole(freq))

    ugf = brentq(lambda f: abs(two_pole(f)) - 1, 1e3, 1e9)
    margin = 180 - np.degrees(np.arctan(ugf / 10e3) + np.arctan(ugf / 20e6))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_phase_is_unwrapped_past_minus_180():
    freq = np.logspace(2, 9, 141)
    loop_gain = 1000 / (1 + 1j * freq / 1e6) ** 3
    ugf = 1e6 * np.sqrt(1000 ** (2 / 3) - 1)
    margin = 180 - 3 * np.degrees(np.arctan(ugf / 1e6))
    figures = measure.loop_figures(freq, loop_gain)
    assert margin < 0
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize(
    "loop_gain, message",
    [
        (lambda f: 0.5 / (1 + 1j * f / 1e6), "never exceeds 1"),
        (lambda f: 1000 / (1 + 1j * f / 1e12), "never falls"),
        (lambda f: -two_pole(f), "near 0 deg"),
    ],
)
def test_loop_without_margin(loop_gain, message):
    freq = np.logspace(2, 9, 71)
    with pytest.raises(MeasureError, match=message):
        measure.loop_figures(freq, loop_gain(freq))


# Stability

# Worked by hand. dd: S11 = S22 = 0.5j, S21 = 2, S12 = 0.1 gives D = -0.45,
# K = 0.7025 / 0.4 and mu = 0.75 / (|0.5j - 0.225j| + 0.2). cc: S11 = 0.2,
# S22 = 0.3, S21 = S12 = 0.5 gives D = -0.19, K = 0.9061 / 0.5 and
# mu = 0.96 / (0.338 + 0.25).
DD = two_port(0.5j, 0.1, 2.0, 0.5j)
DD_K, DD_MU = 1.75625, 0.75 / 0.475
CC = two_port(0.2, 0.5, 0.5, 0.3)
CC_K, CC_MU = 0.9061 / 0.5, 0.96 / 0.588
# Matched, nearly unilateral: K = 1.0025 / 0.1, mu = 1 / 0.05
QUIET = two_port(0.0, 0.1, 0.5, 0.0)


def test_k_and_mu_of_hand_two_ports():
    assert measure.rollett_k(DD)[0] == pytest.approx(DD_K)
    assert measure.mu_load(DD)[0] == pytest.approx(DD_MU)
    assert measure.rollett_k(CC)[0] == pytest.approx(CC_K)
    assert measure.mu_load(CC)[0] == pytest.approx(CC_MU)


def test_mixed_mode_pairs_inp_with_inn():
    through = np.zeros((1, 4, 4), dtype=complex)
    through[0, 0, 2] = through[0, 2, 0] = through[0, 1, 3] = through[0, 3, 1] = 1
    crossed = np.zeros((1, 4, 4), dtype=complex)
    crossed[0, 0, 3] = crossed[0, 3, 0] = crossed[0, 1, 2] = crossed[0, 2, 1] = 1

    sdd, scc = measure.mixed_mode([1e9], through)
    assert sdd[0] == pytest.approx(np.array([[0, 1], [1, 0]]))
    assert scc[0] == pytest.approx(np.array([[0, 1], [1, 0]]))
    sdd, scc = measure.mixed_mode([1e9], crossed)
    assert sdd[0] == pytest.approx(np.array([[0, -1], [-1, 0]]))
    assert scc[0] == pytest.approx(np.array([[0, 1], [1, 0]]))


@pytest.mark.parametrize("worst, other, where", [("dd", "cc", 1e9), ("cc", "dd", 1e10)])
def test_worst_mode_and_frequency(worst, other, where):
    freq = np.array([1e8, 1e9, 1e10])
    if worst == "dd":
        sdd = np.concatenate([QUIET, DD, QUIET])
        scc = np.concatenate([QUIET, QUIET, CC])
    else:
        sdd = np.concatenate([QUIET, CC, QUIET])
        scc = np.concatenate([QUIET, QUIET, DD])
    figures = measure.stability_figures(freq, single_ended(sdd, scc))

    assert figures[f"k_min_{worst}"] == pytest.approx(DD_K)
    assert figures[f"mu_min_{worst}"] == pytest.approx(DD_MU)
    assert figures[f"k_min_{other}"] == pytest.approx(CC_K)
    assert figures[f"mu_min_{other}"] == pytest.approx(CC_MU)
    assert figures["k_min"] == pytest.approx(DD_K)
    assert figures["mu_min"] == pytest.approx(DD_MU)
    assert figures["k_min_freq_hz"] == where
    assert figures["mu_min_freq_hz"] == where


# Periodic signals

def test_fundamental_on_uneven_steps():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0, 10e-9], rng.uniform(0, 10e-9, 800))))
    value = 0.3 + 0.7 * np.sin(2 * np.pi * 1e9 * time + 0.4) + 0.2 * np.sin(2 * np.pi * 3e9 * time)
    amplitude = measure.fundamental(time, value, 1e9, 10e-9, 5)
    assert abs(amplitude) == pytest.approx(0.7, rel=2e-3)


def test_sparse_window_is_refused():
    time = np.linspace(0, 10e-9, 41)
    with pytest.raises(MeasureError, match="samples"):
        measure.fundamental(time, np.sin(2 * np.pi * 1e9 * time), 1e9, 10e-9, 4)


def test_tanh_compression_point():
    time, vin, vout = stepped_tanh(1e9, 14, 6, 1e-9)
    result = measure.compression(time, vout, vin, 1e9, 14, 6, 4, 1e-9)
    pin, pout, small = tanh_one_db()
    assert result["gain_ss_db"] == pytest.approx(small, abs=0.01)
    assert result["ip1db_dbm"] == pytest.approx(pin, abs=0.05)
    assert result["op1db_dbm"] == pytest.approx(pout, abs=0.05)
    assert result["step_stop"] == pytest.approx(1e-9 + (result["step"] + 1) * 6e-9)


def test_linear_sweep_does_not_compress():
    time, vin, _ = stepped_tanh(1e9, 8, 6, 1e-9)
    with pytest.raises(MeasureError, match="no step compresses"):
        measure.compression(time, 4 * vin, vin, 1e9, 8, 6, 4, 1e-9)


def test_sweep_longer_than_record():
    time, vin, vout = stepped_tanh(1e9, 8, 6, 1e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.compression(time, vout, vin, 1e9, 9, 6, 4, 1e-9)


def test_tone_gain():
    time, vin, vout = stepped_tanh(1e9, 1, 20, 0.0, first=1e-3)
    figures = measure.tone_figures(time, 0.5 * vout, vin, 1e9, 10)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4), abs=0.01)
    assert figures["vout_dbm"] == pytest.approx(10 * np.log10(4e-3**2 / 200 / 1e-3), abs=0.01)


# Device stress

def test_peaks_stay_inside_window():
    time = np.linspace(0, 10e-9, 1001)
    drain = np.full_like(time, 1.0)
    drain[500] = 1.6
    drain[900] = 2.5
    zero = np.zeros_like(time)
    peaks = measure.terminal_peaks(time, drain, zero + 0.7, zero, zero - 0.1, 0.0, 6e-9)
    assert peaks == pytest.approx({"vds": 1.6, "vgs": 0.7, "vdg": 0.9, "vbs": 0.1})


@pytest.mark.parametrize("order", [1, -1])
def test_largest_device_first_and_last(order):
    peaks = {
        ("m3p", "a.txt"): {"vds": 1.7, "vgs": 0.9},
        ("m2p", "a.txt"): {"vds": 1.2, "vgs": 1.1},
        ("m1p", "b.txt"): {"vds": 1.1, "vgs": 0.8},
    }
    ordered = dict(list(peaks.items())[::order])
    worst = measure.largest(ordered)
    assert worst["vds"] == (1.7, ("m3p", "a.txt"))
    assert worst["vgs"] == (1.1, ("m2p", "a.txt"))


def test_swing_shares():
    time = np.linspace(0, 4e-9, 801)
    wave = np.sin(2 * np.pi * 1e9 * time)
    shares = measure.swing_shares(time, [1.0 + 0.2 * wave, 1.0 - 0.3 * wave, 0.5 * wave], 1e9, 4e-9, 3)
    assert shares == pytest.approx([0.2, 0.3, 0.5], abs=1e-3)


# Quiescent current and power

def test_window_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 4.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.window_mean(time, value, 1.0, 4.0) == pytest.approx((3.0 - 0.05) / 3.0)
    assert measure.window_mean(time, value, 0.5, 1.05) == pytest.approx(0.0125 / 0.55)


@pytest.mark.parametrize("window", [(-1.0, 2.0), (1.0, 4.5), (2.0, 2.0)])
def test_window_outside_record(window):
    with pytest.raises(MeasureError):
        measure.window_mean([0.0, 1.0, 4.0], [1.0, 1.0, 1.0], *window)


def test_best_code():
    currents = [30 + 1.25 * code for code in range(16)]
    assert measure.best_code(currents, 40.1) == 8
    assert measure.best_code(currents, 44.6) == 12
    assert measure.best_code({3: 1.0, 5: 3.0, 13: 3.0, 11: 1.0}, 2.0) == 5
    assert measure.best_code({7: 1.0, 9: 3.0}, 2.0) == 7
    assert measure.best_code({9: 3.0, 7: 1.0}, 2.0) == 7
    with pytest.raises(MeasureError):
        measure.best_code([1.0, float("nan")], 1.0)


def test_error_pct():
    assert measure.error_pct(38.0e-3, 40e-3) == pytest.approx(5.0)
    assert measure.error_pct(42.0e-3, 40e-3) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        measure.error_pct(1.0, 0.0)
