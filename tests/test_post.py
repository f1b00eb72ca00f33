import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pinstack import post
from signals import run_main, stepped_tanh, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# ac.txt, sp.txt and loop.txt were written by ngspice 45 (wrdata with
# wr_singlescale and wr_vecnames) from these reference circuits:
#   ac.txt    gain of a buffered 10 MHz CR high-pass, x10, then a 3 GHz RC low-pass
#   sp.txt    20 ohm from inp to outp and from inn to outn, 100 ohm from outp to outn
#   loop.txt  t = 1000 / ((1 + s / 2 pi 10 kHz) (1 + s / 2 pi 20 MHz))


def run(argv, folder, monkeypatch, capsys):
    return run_main(post.main, argv, folder, monkeypatch, capsys, cwd=ROOT)


def fails(argv, folder, monkeypatch, capsys, message):
    code, figures, err = run(argv, folder, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert err.startswith("error:")
    assert message in err




def sweep(freq, steps, step_cycles, start, points_per_cycle=40, seed=7):
    """Stepped 1 dB tone through a tanh limiter on an uneven time grid."""
    return stepped_tanh(freq, steps, step_cycles, start, points_per_cycle=points_per_cycle, seed=seed)


def sweep_options(freq, steps, step_cycles, read_cycles, start):
    return ["--freq", str(freq), "--steps", str(steps), "--step-cycles", str(step_cycles),
            "--read-cycles", str(read_cycles), "--start", str(start)]


# Frequency-domain benches

def test_ac(monkeypatch, capsys):
    code, figures, _ = run(["ac"], CASES, monkeypatch, capsys)
    assert code == 0
    bandwidth, centre = 10e6 + 3e9, 10e6 * 3e9
    f_high = bandwidth / 2 + np.sqrt(bandwidth**2 / 4 + centre)
    assert figures["f_high_ghz"] == pytest.approx(f_high / 1e9, rel=0.015)
    assert figures["f_low_mhz"] == pytest.approx((f_high - bandwidth) / 1e6, rel=0.015)
    assert figures["peak_db"] == pytest.approx(20 * np.log10(10 * 3e9 / bandwidth), abs=0.01)
    gain = 10 * (1j * 100) / ((1 + 1j * 100) * (1 + 1j / 3))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(abs(gain)), abs=0.02)


def test_sp_pairs_and_modes(monkeypatch, capsys):
    # Differential mode (100 ohm): series 40 ohm, then 100 ohm shunt, so the
    # ABCD matrix is [[1.4, 0.4], [1, 1]] and K = mu = 1.8. Common mode
    # (25 ohm): series 10 ohm alone, so K = mu = 1.
    code, figures, _ = run(["sp"], CASES, monkeypatch, capsys)
    assert code == 0
    assert figures["k_min_dd"] == pytest.approx(1.8, abs=1e-6)
    assert figures["mu_min_dd"] == pytest.approx(1.8, abs=1e-6)
    assert figures["k_min_cc"] == pytest.approx(1.0, abs=1e-6)
    assert figures["mu_min_cc"] == pytest.approx(1.0, abs=1e-6)
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["mu_min"] == pytest.approx(1.0, abs=1e-6)
    assert 0.001 <= figures["k_min_freq_ghz"] <= 1.0


def test_loop(monkeypatch, capsys):
    code, figures, _ = run(["loop"], CASES, monkeypatch, capsys)
    assert code == 0
    loop_gain = lambda f: 1000 / ((1 + 1j * f / 10e3) * (1 + 1j * f / 20e6))
    ugf = brentq(lambda f: abs(loop_gain(f)) - 1, 1e3, 1e9)
    assert figures["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(loop_gain(ugf))), abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.005)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(abs(loop_gain(1e3))), abs=0.01)


# Time-domain benches

def test_power(monkeypatch, capsys):
    argv = ["power", "--idle", "0.2e-6", "1e-6", "--drive", "2e-6", "3e-6"]
    code, figures, _ = run(argv, CASES, monkeypatch, capsys)
    assert code == 0
    assert figures["idle_mw"] == pytest.approx(250, abs=0.01)
    assert figures["drive_mw"] == pytest.approx(320, abs=0.01)
    assert figures["supply_mw"] == pytest.approx(320, abs=0.01)


def test_p1db(tmp_path, monkeypatch, capsys):
    time, vin, vout = sweep(1e9, 12, 6, 1e-9)
    write_wrdata(tmp_path / "p1db.txt", ["time", "vout", "vin"], [time, vout, vin])
    code, figures, _ = run(["p1db"] + sweep_options(1e9, 12, 6, 4, 1e-9), tmp_path, monkeypatch, capsys)
    assert code == 0
    # 1-dB point of 0.5 tanh(16 v) relative to its gain at 20 mV, worked out
    # on a dense uniform grid
    assert figures["gain_ss_db"] == pytest.approx(17.8441, abs=0.01)
    assert figures["ip1db_dbm"] == pytest.approx(-19.0839, abs=0.05)
    assert figures["op1db_dbm"] == pytest.approx(-2.2399, abs=0.05)


def test_tone(tmp_path, monkeypatch, capsys):
    time, vin, _ = sweep(1e9, 1, 30, 0.0)
    write_wrdata(tmp_path / "tone.txt", ["time", "vin", "vout"], [time, vin, -3.5 * vin])
    argv = ["tone", "--freq", "1e9", "--read-cycles", "20"]
    code, figures, _ = run(argv, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3.5), abs=0.01)
    assert figures["vout_dbm"] == pytest.approx(10 * np.log10(0.07**2 / 200 / 1e-3), abs=0.01)


def stress_nodes(vin, vout, scale_m3n, scale_g1p):
    return {
        "d1p": 1.05 + 0.2 * vout,
        "d2p": 2.1 + 0.5 * vout,
        "d3p": 3.3 + vout,
        "g1p": 0.9 + scale_g1p * vin,
        "d1n": 1.05 - 0.19 * vout,
        "d2n": 2.1 - 0.48 * vout,
        "d3n": 3.3 - scale_m3n * vout,
        "g1n": 0.9 - 5 * vin,
        "vg2": np.full_like(vin, 2.05),
        "vg3": np.full_like(vin, 2.95),
    }


def expected_peaks(time, nodes, start, stop):
    table = [line.split() for line in (CASES / "stress_devices.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    inside = (time >= start) & (time <= stop)
    volts = lambda name: np.zeros_like(time) if name == "0" else nodes[name]
    peaks = {}
    for name, drain, gate, source, body in table:
        d, g, s, b = (volts(node)[inside] for node in (drain, gate, source, body))
        peaks[name] = {
            "vds": np.abs(d - s).max(),
            "vgs": np.abs(g - s).max(),
            "vdg": np.abs(d - g).max(),
            "vbs": np.abs(b - s).max(),
        }
    return peaks


def test_stress(tmp_path, monkeypatch, capsys):
    expected = {}
    argv = ["stress", "--devices", "tests/cases/stress_devices.txt"]
    for name, freq, step_cycles, read_cycles, start, scale_m3n, scale_g1p in (
        ("stress_1g.txt", 1e9, 6, 4, 1e-9, 1.0, 6.0),
        ("stress_50m.txt", 50e6, 4, 2, 20e-9, 1.3, 4.0),
    ):
        time, vin, vout = sweep(freq, 10, step_cycles, start)
        nodes = stress_nodes(vin, vout, scale_m3n, scale_g1p)
        # Compression is at step 9 of 10, so these spikes lie outside the window
        nodes["d3p"][np.searchsorted(time, start + 9.5 * step_cycles / freq)] += 3.0
        nodes["d3p"][np.searchsorted(time, start / 2)] += 3.0
        write_wrdata(tmp_path / name, ["time", "vout", "vin"] + list(nodes),
                     [time, vout, vin] + list(nodes.values()))
        stop = start + 9 * step_cycles / freq
        for device, peaks in expected_peaks(time, nodes, start, stop).items():
            expected[(device, name)] = peaks
        argv += ["--file", name] + sweep_options(freq, 10, step_cycles, read_cycles, start)

    code, figures, err = run(argv, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "stress_1g.txt compresses at step 9 of 10" in err
    assert "stress_50m.txt compresses at step 9 of 10" in err
    for quantity in ("vds", "vgs", "vdg", "vbs"):
        largest = max(peaks[quantity] for peaks in expected.values())
        assert figures[f"{quantity}_peak_v"] == pytest.approx(largest, abs=2e-3)
    assert "vds peak" in err and "on m3n in stress_50m.txt" in err
    assert "on m1p in stress_1g.txt" in err.split("vgs peak")[1].splitlines()[0]
    assert figures["share_m1"] == pytest.approx(0.2, abs=1e-3)
    assert figures["share_m2"] == pytest.approx(0.3, abs=1e-3)
    assert figures["share_m3"] == pytest.approx(0.5, abs=1e-3)


# Failures

@pytest.mark.parametrize(
    "case, message",
    [
        ("missing.txt", "cannot read"),
        ("ac_nogain.txt", "no column 'gain'"),
        ("ac_garbled.txt", "ac_garbled.txt:8: cannot parse"),
        ("ac_ragged.txt", "ac_ragged.txt:6: 2 fields"),
        ("ac_nan.txt", "not a finite number"),
        ("ac_short.txt", "1 data rows"),
        ("ac_real.txt", "complex vector is expected"),
        ("loop.txt", "first column is 'frequency'"),
    ],
)
def test_bad_ac_input(case, message, monkeypatch, capsys):
    bench = "tone" if case == "loop.txt" else "ac"
    extra = ["--freq", "1e9", "--read-cycles", "2"] if bench == "tone" else []
    fails([bench, "--file", case] + extra, CASES, monkeypatch, capsys, message)


def test_negative_supply_power(monkeypatch, capsys):
    argv = ["power", "--file", "power_negative.txt", "--idle", "0.2e-6", "1e-6", "--drive", "2e-6", "3e-6"]
    fails(argv, CASES, monkeypatch, capsys, "sign of psupply")


def test_power_window_past_record(monkeypatch, capsys):
    argv = ["power", "--idle", "0.2e-6", "1e-6", "--drive", "2e-6", "4e-6"]
    fails(argv, CASES, monkeypatch, capsys, "outside the record")


def test_record_shorter_than_sweep(tmp_path, monkeypatch, capsys):
    time, vin, vout = sweep(1e9, 12, 6, 1e-9)
    write_wrdata(tmp_path / "p1db.txt", ["time", "vout", "vin"], [time, vout, vin])
    argv = ["p1db"] + sweep_options(1e9, 13, 6, 4, 1e-9)
    fails(argv, tmp_path, monkeypatch, capsys, "outside the record")


def test_no_compression(tmp_path, monkeypatch, capsys):
    time, vin, _ = sweep(1e9, 6, 6, 1e-9)
    write_wrdata(tmp_path / "p1db.txt", ["time", "vout", "vin"], [time, 8 * vin, vin])
    argv = ["p1db"] + sweep_options(1e9, 6, 6, 4, 1e-9)
    fails(argv, tmp_path, monkeypatch, capsys, "no step compresses")


def test_stress_device_missing_from_record(tmp_path, monkeypatch, capsys):
    time, vin, vout = sweep(1e9, 10, 6, 1e-9)
    nodes = stress_nodes(vin, vout, 1.0, 6.0)
    del nodes["vg3"]
    write_wrdata(tmp_path / "stress_1g.txt", ["time", "vout", "vin"] + list(nodes),
                 [time, vout, vin] + list(nodes.values()))
    argv = ["stress", "--devices", "tests/cases/stress_devices.txt", "--file", "stress_1g.txt"]
    argv += sweep_options(1e9, 10, 6, 4, 1e-9)
    fails(argv, tmp_path, monkeypatch, capsys, "no column 'vg3'")


def test_flat_names_of_an_extracted_cell():
    assert post.flat_name("xdut.xcore.n1p") == "xdut.xcore_n1p"
    assert post.flat_name("xdut.vg2") == "xdut.vg2"
    assert post.flat_name("outp") == "outp"


def test_peaks_read_the_flat_names_of_an_extracted_cell(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-9, 201)
    drain = 1.0 + 0.3 * np.sin(2 * np.pi * 1e9 * time)
    nodes = {"xdut.xcore_n1p": drain, "xdut.xcore_g1p": np.full_like(time, 0.7)}
    write_wrdata(tmp_path / "powerup.txt", ["time"] + list(nodes), [time] + list(nodes.values()))
    (tmp_path / "devices.txt").write_text("m1p xdut.xcore.n1p xdut.xcore.g1p 0 0\n")
    argv = ["peaks", "--file", "powerup.txt", "--devices", str(tmp_path / "devices.txt")]
    code, figures, _ = run(argv, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["vds_peak_v"] == pytest.approx(1.3, abs=2e-3)
    assert figures["vdg_peak_v"] == pytest.approx(0.6, abs=2e-3)


def test_peaks_without_either_name(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-9, 201)
    write_wrdata(tmp_path / "powerup.txt", ["time", "xdut.xcore_g1p"], [time, np.full_like(time, 0.7)])
    (tmp_path / "devices.txt").write_text("m1p xdut.xcore.n1p xdut.xcore.g1p 0 0\n")
    argv = ["peaks", "--file", "powerup.txt", "--devices", str(tmp_path / "devices.txt")]
    fails(argv, tmp_path, monkeypatch, capsys, "no column 'xdut.xcore.n1p'")


def test_stress_options_must_pair(monkeypatch, capsys):
    argv = ["stress", "--devices", "tests/cases/stress_devices.txt", "--file", "a.txt", "--file", "b.txt"]
    argv += sweep_options(1e9, 10, 6, 4, 1e-9)
    fails(argv, CASES, monkeypatch, capsys, "every --file needs")


def test_missing_option(monkeypatch, capsys):
    fails(["p1db", "--freq", "1e9"], CASES, monkeypatch, capsys, "required")


def test_run_folder_unset(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ac"]) != 0
    assert capsys.readouterr().err.startswith("error: SIGNOFF_DIR")


def test_command_line_exit_codes():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    command = [sys.executable, "-m", "pinstack.post"]
    good = subprocess.run(command + ["ac"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert good.returncode == 0
    assert [line.split(" = ")[0] for line in good.stdout.splitlines()] == [
        "gain_db", "peak_db", "flatness_db", "f_high_ghz", "f_low_mhz"
    ]
    bad = subprocess.run(command + ["ac", "--file", "ac_nan.txt"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert bad.stderr.startswith("error:")
