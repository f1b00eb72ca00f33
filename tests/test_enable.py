"""Enable-mode measurements: settling, window means, gain envelope and the three post commands."""

import numpy as np
import pytest

from pinstack import measure, post
from pinstack.measure import MeasureError
from signals import run_main, write_wrdata
from test_post import ROOT

DEVICES = ROOT / "benches" / "stress_devices.txt"


def run(argv, folder, monkeypatch, capsys):
    return run_main(post.main, argv, folder, monkeypatch, capsys, cwd=ROOT)


# settling

def exponential(tau, stop=5e-6, start=1e-6, points=5001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    return time, value


def test_settling_of_an_exponential():
    # 1 - exp(-t / tau) enters 1 % of its final value at tau ln 100
    time, value = exponential(0.1e-6)
    settled = measure.settling_time(time, value, 1.0, 0.01, 1e-6, 0.5e-6)
    assert settled == pytest.approx(0.1e-6 * np.log(100), rel=2e-3)


def test_settling_doubles_with_the_time_constant():
    time, value = exponential(0.2e-6)
    settled = measure.settling_time(time, value, 1.0, 0.01, 1e-6, 0.5e-6)
    assert settled == pytest.approx(0.2e-6 * np.log(100), rel=2e-3)


def test_settling_of_a_falling_signal_uses_its_distance_from_target():
    time, value = exponential(0.1e-6)
    settled = measure.settling_time(time, 2 - value, 1.0, 0.01, 1e-6, 0.5e-6)
    assert settled == pytest.approx(0.1e-6 * np.log(100), rel=2e-3)


def test_a_late_excursion_sets_the_settling_time():
    time, value = exponential(0.1e-6)
    value = value + np.where((time > 2.0e-6) & (time < 2.1e-6), 0.05, 0.0)
    settled = measure.settling_time(time, value, 1.0, 0.01, 1e-6, 0.5e-6)
    assert settled == pytest.approx(1.1e-6, abs=2e-9)


def test_a_signal_inside_its_band_settles_at_once():
    time = np.linspace(0, 1e-6, 101)
    assert measure.settling_time(time, np.full(101, 1.001), 1.0, 0.01, 0.2e-6, 0.5e-6) == 0.0


@pytest.mark.parametrize("hold, message", [(0.5e-6, "end of the record"), (1e-6, "end of the record")])
def test_a_signal_that_never_settles_fails(hold, message):
    time, value = exponential(10e-6)
    with pytest.raises(MeasureError, match=message):
        measure.settling_time(time, value, 1.0, 0.01, 1e-6, hold)


def test_settling_too_close_to_the_end_is_undecided():
    time, value = exponential(0.1e-6, stop=1.6e-6)
    with pytest.raises(MeasureError, match="must hold"):
        measure.settling_time(time, value, 1.0, 0.01, 1e-6, 0.5e-6)


@pytest.mark.parametrize("tolerance, start", [(0.0, 1e-6), (0.01, 6e-6), (0.01, -1e-6)])
def test_settling_needs_a_band_and_a_start_inside_the_record(tolerance, start):
    time, value = exponential(0.1e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, 1.0, tolerance, start, 0.5e-6)


def test_settling_refuses_a_garbled_signal():
    time, value = exponential(0.1e-6)
    value[3000] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.settling_time(time, value, 1.0, 0.01, 1e-6, 0.5e-6)


# windows

def test_window_means_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    ends, means = measure.window_means(time, 2 * time / 1e-6, 0.0, 0.25e-6, 4)
    assert ends == pytest.approx([0.25e-6, 0.5e-6, 0.75e-6, 1e-6])
    assert means == pytest.approx([0.25, 0.75, 1.25, 1.75])


def test_window_means_past_the_record_fail():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.window_means(time, time, 0.0, 0.3e-6, 4)


def test_gain_envelope_follows_a_gain_step():
    # 1 GHz, gain 10 before 50 ns and 5 after: 20 dB, then 13.98 dB
    time = np.linspace(0, 100e-9, 4001)
    vin = 0.01 * np.sin(2 * np.pi * 1e9 * time)
    vout = np.where(time < 50e-9, 10.0, 5.0) * vin
    ends, gain = measure.gain_envelope(time, vout, vin, 1e9, 5, 0.0, 20)
    assert gain[:10] == pytest.approx(20.0, abs=1e-3)
    assert gain[10:] == pytest.approx(20 * np.log10(5), abs=1e-3)
    assert ends[-1] == pytest.approx(100e-9)


def test_gain_envelope_needs_a_signal():
    time = np.linspace(0, 100e-9, 4001)
    with pytest.raises(MeasureError, match="no signal"):
        measure.gain_envelope(time, np.zeros(4001), np.zeros(4001), 1e9, 5, 0.0, 20)


# the enable bench: supply falls to standby, stage current returns

def enable_record(path, standby=0.3e-3, tau_off=0.1e-6, tau_on=0.1e-6, vds=(1.2, 1.5)):
    time = np.linspace(0, 2.8e-6, 2801)
    fall, rise = 0.1e-6, 1.6e-6
    low = (time >= fall) & (time < rise)
    high = time >= rise
    supply = np.full_like(time, 65e-3)
    supply[low] = standby + (65e-3 - standby) * np.exp(-(time[low] - fall) / tau_off)
    supply[high] = 65e-3 - (65e-3 - standby) * np.exp(-(time[high] - rise) / tau_on)
    stage = np.full_like(time, 40e-3)
    stage[low] = 40e-3 * np.exp(-(time[low] - fall) / tau_off)
    stage[high] = 40e-3 * (1 - np.exp(-(time[high] - rise) / tau_on))
    # m1p from stress_devices.txt: drain n1p, gate g1p, source and body 0
    n1p = np.where(low, vds[1], vds[0])
    zero = np.zeros_like(time)
    names = ["time", "supply", "stage", "xdut.xcore.n1p", "xdut.xcore.g1p", "xdut.xcore.n2p",
             "xdut.xcore.g2p", "outp", "xdut.xcore.g3p", "xdut.xcore.n1n", "xdut.xcore.g1n",
             "xdut.xcore.n2n", "xdut.xcore.g2n", "outn", "xdut.xcore.g3n", "xdut.xcore.nstack",
             "xdut.xcore.vb1", "xdut.xcore.nrep", "xdut.vg2"]
    columns = [time, supply, stage, n1p] + [zero] * (len(names) - 4)
    write_wrdata(path, names, columns)


ENABLE = ["enable", "--devices", str(DEVICES), "--fall", "100e-9", "--rise", "1.6e-6"]


def test_enable_bench(tmp_path, monkeypatch, capsys):
    enable_record(tmp_path / "enable.txt")
    code, figures, err = run(ENABLE, tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figures["standby_ma"] == pytest.approx(0.3, rel=1e-3)
    # supply within 10 % of 0.3 mA once 64.7 mA exp(-t / tau) < 30 uA
    assert figures["turn_off_us"] == pytest.approx(0.1 * np.log(64.7 / 0.03), rel=0.01)
    assert figures["turn_on_current_us"] == pytest.approx(0.1 * np.log(100), rel=0.01)
    assert figures["vds_peak_v"] == pytest.approx(1.5)
    assert "m1p" in err


def test_enable_bench_reads_a_slower_turn_off(tmp_path, monkeypatch, capsys):
    enable_record(tmp_path / "enable.txt", tau_off=0.15e-6)
    code, figures, _ = run(ENABLE, tmp_path, monkeypatch, capsys)
    assert code == 0
    # the supply is still 4 uA above 0.3 mA in the last window, which widens the band a little
    assert figures["turn_off_us"] == pytest.approx(0.15 * np.log(64.7 / 0.03), rel=0.03)


def test_enable_bench_takes_the_larger_peak_in_either_phase(tmp_path, monkeypatch, capsys):
    enable_record(tmp_path / "enable.txt", vds=(1.6, 1.1))
    code, figures, _ = run(ENABLE, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["vds_peak_v"] == pytest.approx(1.6)


def test_enable_bench_without_its_stage_current_fails(tmp_path, monkeypatch, capsys):
    enable_record(tmp_path / "enable.txt")
    text = (tmp_path / "enable.txt").read_text().replace(" stage ", " other ", 1)
    (tmp_path / "enable.txt").write_text(text)
    code, figures, err = run(ENABLE, tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {}
    assert "no column 'stage'" in err


def test_enable_bench_with_a_supply_that_never_falls_fails(tmp_path, monkeypatch, capsys):
    enable_record(tmp_path / "enable.txt", tau_off=10e-6)
    code, figures, err = run(ENABLE, tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {}
    assert "standby level" in err


def test_enable_bench_with_edges_outside_the_record_fails(tmp_path, monkeypatch, capsys):
    enable_record(tmp_path / "enable.txt")
    argv = [value if value != "1.6e-6" else "3e-6" for value in ENABLE]
    code, figures, err = run(argv, tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {}
    assert "not inside the record" in err


# the tone bench: stage current and gain after EN rises

def tone_record(path, tau_current=0.1e-6, tau_gain=0.05e-6, trimmed=40e-3):
    time = np.linspace(0, 1.6e-6, 64001)
    rise = 0.1e-6
    after = np.clip(time - rise, 0, None)
    vin = 0.02 * np.sin(2 * np.pi * 1e9 * time)
    gain = np.where(time < rise, 0.01, 10 * (1 - np.exp(-after / tau_gain)))
    vout = gain * vin
    stage = np.where(time < rise, 0.0, trimmed * (1 - np.exp(-after / tau_current)))
    write_wrdata(path, ["time", "vout", "vin", "stage", "trimmed"],
                 [time, vout, vin, stage, np.full_like(time, trimmed)], digits=10)


TONE = ["enable_tone", "--rise", "100e-9", "--freq", "1e9", "--cycles", "5", "--final", "20"]


@pytest.mark.parametrize("tau_current, tau_gain, slower", [(0.1e-6, 0.05e-6, "current"),
                                                          (0.02e-6, 0.1e-6, "gain")])
def test_turn_on_is_the_later_of_current_and_gain(tau_current, tau_gain, slower, tmp_path, monkeypatch, capsys):
    tone_record(tmp_path / "enable_tone.txt", tau_current, tau_gain)
    code, figures, err = run(TONE, tmp_path, monkeypatch, capsys)
    assert code == 0, err
    # window means lag a 5 ns window; the gain enters 0.5 dB at tau ln(1 / (1 - 10^(-0.5/20)))
    current = tau_current * np.log(100)
    gain = tau_gain * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert figures["turn_on_current_us"] == pytest.approx(current * 1e6, abs=0.006)
    assert figures["turn_on_gain_us"] == pytest.approx(gain * 1e6, abs=0.006)
    assert figures["turn_on_us"] == figures[f"turn_on_{slower}_us"]
    assert figures["gain_final_db"] == pytest.approx(20.0, abs=0.01)


def test_tone_bench_holds_the_current_to_its_trimmed_value(tmp_path, monkeypatch, capsys):
    # a stage settling at 38 mA never comes within 1 % of a trimmed 40 mA
    tone_record(tmp_path / "enable_tone.txt", trimmed=40e-3)
    text = (tmp_path / "enable_tone.txt").read_text().splitlines()
    names = text[0].split()
    data = np.loadtxt(text[1:])
    data[:, names.index("stage")] *= 0.95
    write_wrdata(tmp_path / "enable_tone.txt", names, data.T, digits=10)
    code, figures, err = run(TONE, tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {}
    assert "outside its band" in err


def test_tone_bench_refuses_a_varying_trimmed_value(tmp_path, monkeypatch, capsys):
    tone_record(tmp_path / "enable_tone.txt")
    text = (tmp_path / "enable_tone.txt").read_text().splitlines()
    names = text[0].split()
    data = np.loadtxt(text[1:])
    data[-1, names.index("trimmed")] = 41e-3
    write_wrdata(tmp_path / "enable_tone.txt", names, data.T, digits=10)
    code, figures, err = run(TONE, tmp_path, monkeypatch, capsys)
    assert code != 0 and "one positive value" in err


# the standby bench

def standby_record(path, n1_end=1.4, drift=0.0):
    time = np.linspace(0, 10e-6, 1001)
    supply = np.where(time < 0.1e-6, 65e-3, 0.3e-3 + 64.7e-3 * np.exp(-(time - 0.1e-6).clip(0) / 0.1e-6))
    n1p = n1_end + drift * (time - 10e-6) / 1e-6
    zero = np.zeros_like(time)
    names = ["time", "supply", "xdut.xcore.n1p", "xdut.xcore.g1p", "xdut.xcore.n2p",
             "xdut.xcore.g2p", "outp", "xdut.xcore.g3p", "xdut.xcore.n1n", "xdut.xcore.g1n",
             "xdut.xcore.n2n", "xdut.xcore.g2n", "outn", "xdut.xcore.g3n", "xdut.xcore.nstack",
             "xdut.xcore.vb1", "xdut.xcore.nrep", "xdut.vg2"]
    write_wrdata(path, names, [time, supply, n1p] + [zero] * (len(names) - 3))


STANDBY = ["standby", "--devices", str(DEVICES), "--fall", "100e-9", "--settle", "2e-6", "--window", "1e-6",
           "--node", "xdut.xcore.n1p"]


def test_standby_bench(tmp_path, monkeypatch, capsys):
    standby_record(tmp_path / "standby.txt", n1_end=1.4, drift=-0.002)
    code, figures, err = run(STANDBY, tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figures["standby_ma"] == pytest.approx(0.3, rel=1e-3)
    assert figures["n1p_end_v"] == pytest.approx(1.4)
    assert figures["n1p_drift_mv"] == pytest.approx(-2.0, rel=1e-3)
    # the largest n1p in standby is at its start, 2 us after EN falls
    assert figures["vds_peak_v"] == pytest.approx(1.4 + 0.002 * 7.9, abs=1e-4)


def test_standby_bench_with_a_short_record_fails(tmp_path, monkeypatch, capsys):
    standby_record(tmp_path / "standby.txt")
    argv = [value if value != "2e-6" else "9.5e-6" for value in STANDBY]
    code, figures, err = run(argv, tmp_path, monkeypatch, capsys)
    assert code != 0 and "no window" in err


def test_standby_bench_without_its_file_fails(tmp_path, monkeypatch, capsys):
    code, figures, err = run(STANDBY, tmp_path, monkeypatch, capsys)
    assert code != 0 and "cannot read" in err


# the compression level of the enable_rf bench

def enable_rf():
    import importlib.util
    spec = importlib.util.spec_from_file_location("enable_rf", ROOT / "benches" / "enable_rf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generator_amplitude_between_steps():
    # pins at -20 dBm for the first step and 1 dB more for each: -14.5 dBm is 5.5 steps up
    pins = -20.0 + np.arange(22)
    amplitude = enable_rf().generator_amplitude(-14.5, pins, 0.04, 1.0)
    assert amplitude == pytest.approx(0.04 * 10 ** (5.5 / 20))


@pytest.mark.parametrize("level, pins", [(-30.0, -20.0 + np.arange(22)),
                                         (-14.5, (-20.0 + np.arange(22))[::-1]),
                                         (-14.5, np.full(22, np.nan))])
def test_generator_amplitude_refuses_a_bad_sweep(level, pins):
    with pytest.raises(MeasureError):
        enable_rf().generator_amplitude(level, pins, 0.04, 1.0)
