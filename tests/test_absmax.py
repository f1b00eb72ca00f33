import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from pinstack import measure, post
from pinstack.measure import MeasureError
from signals import stepped_tanh, write_wrdata
from test_post import fails, run

ROOT = Path(__file__).resolve().parents[1]
DEVICES = "tests/cases/stress_devices.txt"

# The sweeps start at 20 mV differential and compress near step 9 (a 0.5 tanh(16 v)
# limiter), so 20 steps carry them 11 dB past compression.
FIRST = 0.02
STEPS = 20
IP1DB = -19.0839


def level(step):
    """Input level of a step in dBm, the differential pin voltage in 100 ohm."""
    return float(measure.dbm(FIRST * 10 ** (step / 20)))


def slope_to_cross(step, limit=1.8, offset=1.2):
    """Slope that puts offset + slope * amplitude at the limit halfway between step - 1 and step."""
    middle = FIRST * (10 ** ((step - 1) / 20) + 10 ** (step / 20)) / 2
    return (limit - offset) / middle


def nodes(vin, slope_m3p, slope_m3n, slope_g1p=2.0):
    """Stack nodes whose peaks grow linearly with the drive.

    VDS of M3 is 1.2 V plus its slope times vin, VGS of M1P is 0.9 V plus its slope
    times vin, and every other quantity stays near 1 V.
    """
    flat = np.ones_like(vin)
    return {
        "d1p": 1.05 * flat,
        "d2p": 2.1 * flat,
        "d3p": 3.3 + slope_m3p * vin,
        "g1p": 0.9 + slope_g1p * vin,
        "d1n": 1.05 * flat,
        "d2n": 2.1 * flat,
        "d3n": 3.3 - slope_m3n * vin,
        "g1n": 0.9 * flat,
        "vg2": 2.05 * flat,
        "vg3": 2.95 * flat,
    }


def write_sweep(folder, name, freq, steps, step_cycles, node_set):
    time, vin, vout = stepped_tanh(freq, steps, step_cycles, 0.0, first=FIRST, points_per_cycle=200)
    columns = node_set(vin)
    write_wrdata(folder / name, ["time", "vout", "vin"] + list(columns),
                 [time, vout, vin] + list(columns.values()))
    return ["--file", name, "--freq", str(freq), "--steps", str(steps), "--step-cycles", str(step_cycles),
            "--read-cycles", "2", "--start", "0"]


def argv_for(*files):
    argv = ["absmax", "--devices", DEVICES, "--past-db", "8"]
    for extra in files:
        argv += extra
    return argv


# Level search on known peaks

def test_interpolates_the_largest_peak():
    pin = [-10.0, -9.0, -8.0, -7.0]
    peaks = {("m3p", "vds"): [1.0, 1.5, 1.7, 2.0], ("m2p", "vds"): [1.1, 1.6, 1.7, 1.75]}
    found = measure.first_reaching(pin, peaks, 1.8)
    assert found["reached"]
    assert found["level_dbm"] == pytest.approx(-8.0 + 0.1 / 0.3)
    assert found["label"] == ("m3p", "vds")
    assert found["step"] == 3
    assert found["peak_v"] == 2.0 and found["peak_level_dbm"] == -7.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_label_in_both_orders(order):
    pin = [0.0, 1.0, 2.0]
    peaks = {("m2p", "vds"): [1.0, 1.7, 1.9], ("m3n", "vdg"): [1.2, 1.6, 2.2]}
    found = measure.first_reaching(pin, dict(list(peaks.items())[::order]), 1.8)
    assert found["label"] == ("m3n", "vdg")
    # the envelope runs from 1.7 V at 1 dBm to 2.2 V at 2 dBm
    assert found["level_dbm"] == pytest.approx(1.2)


def test_below_the_limit_gives_the_largest_peak():
    pin = [0.0, 1.0, 2.0, 3.0]
    peaks = {("m1p", "vgs"): [1.0, 1.2, 1.79, 1.7], ("m3p", "vds"): [1.1, 1.3, 1.5, 1.6]}
    found = measure.first_reaching(pin, peaks, 1.8)
    assert not found["reached"]
    assert found["level_dbm"] is None and found["label"] is None
    assert found["peak_v"] == 1.79
    assert found["peak_level_dbm"] == 2.0
    assert found["peak_label"] == ("m1p", "vgs")


@pytest.mark.parametrize(
    "pin, peaks, message",
    [
        ([0.0, 1.0, 2.0], {("m3p", "vds"): [1.9, 2.0, 2.1]}, "first step already reaches"),
        ([0.0, 1.0, 1.0], {("m3p", "vds"): [1.0, 1.5, 2.1]}, "does not rise"),
        ([0.0, 1.0, 2.0], {("m3p", "vds"): [1.0, 1.5]}, "one peak for each"),
        ([0.0, 1.0, 2.0], {("m3p", "vds"): [1.0, np.nan, 2.0]}, "not a finite number"),
        ([0.0, 1.0, 2.0], {}, "no devices"),
    ],
)
def test_bad_level_search(pin, peaks, message):
    with pytest.raises(MeasureError, match=message):
        measure.first_reaching(pin, peaks, 1.8)


def test_step_peaks_reads_each_step():
    time = np.linspace(0.0, 4.0, 4001)
    # the swing falls and rises again, so a peak held over earlier steps shows
    swing = np.array([0.3, 0.1, 0.2, 0.4])[np.floor(np.clip(time, 0, 3.999)).astype(int)]
    drain = 2.0 + swing * np.sin(2 * np.pi * time)
    zero = np.zeros_like(time)
    peaks = measure.step_peaks(time, drain, zero + 1.5, zero + 0.5, zero, [0.0, 1.0, 2.0, 3.0, 4.0])
    assert peaks["vds"] == pytest.approx([1.8, 1.6, 1.7, 1.9], abs=1e-4)
    assert peaks["vdg"] == pytest.approx([0.8, 0.6, 0.7, 0.9], abs=1e-4)
    assert peaks["vgs"] == pytest.approx([1.0] * 4)
    assert "vbs" not in peaks


# The post mode on synthetic records

def test_absmax_levels(tmp_path, monkeypatch, capsys):
    one = write_sweep(tmp_path, "absmax_1g.txt", 1e9, STEPS, 4,
                      lambda vin: nodes(vin, slope_to_cross(14), 0.9 * slope_to_cross(14)))
    # at 50 MHz M3N is the worst and crosses three steps earlier
    fifty = write_sweep(tmp_path, "absmax_50m.txt", 50e6, STEPS, 4,
                        lambda vin: nodes(vin, 0.9 * slope_to_cross(11), slope_to_cross(11)))
    code, figures, err = run(argv_for(one, fifty), tmp_path, monkeypatch, capsys)
    assert code == 0, err

    assert figures["ip1db_1ghz_dbm"] == pytest.approx(IP1DB, abs=0.05)
    assert figures["reached_1ghz"] == 1
    assert figures["level_1ghz_dbm"] == pytest.approx(level(13) + 0.5, abs=0.03)
    assert figures["margin_1ghz_db"] == pytest.approx(level(13) + 0.5 - IP1DB, abs=0.06)
    assert figures["past_1ghz_db"] == pytest.approx(level(STEPS - 1) - IP1DB, abs=0.06)
    assert "absmax: 1ghz reaches 1.8 V on m3p vds at step 15 of 20" in err

    assert figures["reached_50mhz"] == 1
    assert figures["level_50mhz_dbm"] == pytest.approx(level(10) + 0.5, abs=0.03)
    assert figures["margin_50mhz_db"] == pytest.approx(level(10) + 0.5 - IP1DB, abs=0.06)
    assert "absmax: 50mhz reaches 1.8 V on m3n vds at step 12 of 20" in err

    # largest peak of the sweep, in its last step
    last = FIRST * 10 ** ((STEPS - 1) / 20)
    assert figures["peak_1ghz_v"] == pytest.approx(1.2 + slope_to_cross(14) * last, abs=2e-3)
    assert figures["peak_level_1ghz_dbm"] == pytest.approx(level(STEPS - 1), abs=0.03)


def test_absmax_names_the_gate(tmp_path, monkeypatch, capsys):
    # VGS of M1P, 0.9 V plus its swing, outgrows VDS of M3
    one = write_sweep(tmp_path, "absmax_1g.txt", 1e9, STEPS, 4,
                      lambda vin: nodes(vin, 0.5 * slope_to_cross(14), 0.5 * slope_to_cross(14),
                                        slope_g1p=slope_to_cross(12, offset=0.9)))
    code, figures, err = run(argv_for(one), tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figures["level_1ghz_dbm"] == pytest.approx(level(11) + 0.5, abs=0.03)
    assert "absmax: 1ghz reaches 1.8 V on m1p vgs at step 13 of 20" in err


def test_absmax_not_reached(tmp_path, monkeypatch, capsys):
    slope = 0.5 * slope_to_cross(STEPS - 1)
    one = write_sweep(tmp_path, "absmax_1g.txt", 1e9, STEPS, 4, lambda vin: nodes(vin, slope, 0.9 * slope))
    code, figures, err = run(argv_for(one), tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figures["reached_1ghz"] == 0
    assert "level_1ghz_dbm" not in figures and "margin_1ghz_db" not in figures
    last = FIRST * 10 ** ((STEPS - 1) / 20)
    assert figures["peak_1ghz_v"] == pytest.approx(1.2 + slope * last, abs=2e-3)
    assert figures["peak_1ghz_v"] < 1.8
    assert figures["peak_level_1ghz_dbm"] == pytest.approx(level(STEPS - 1), abs=0.03)
    assert "absmax: 1ghz stays below 1.8 V" in err
    assert "largest peak" in err and "on m3p vds at step 20 of 20" in err


# Failures

def test_sweep_too_short(tmp_path, monkeypatch, capsys):
    one = write_sweep(tmp_path, "absmax_1g.txt", 1e9, 14, 4,
                      lambda vin: nodes(vin, slope_to_cross(12), slope_to_cross(12)))
    fails(argv_for(one), tmp_path, monkeypatch, capsys, "dB past compression, 8 dB are needed")


def test_missing_file(tmp_path, monkeypatch, capsys):
    extra = ["--file", "absmax_1g.txt", "--freq", "1e9", "--steps", "20", "--step-cycles", "4",
             "--read-cycles", "2", "--start", "0"]
    fails(argv_for(extra), tmp_path, monkeypatch, capsys, "cannot read")


def test_garbled_file(tmp_path, monkeypatch, capsys):
    one = write_sweep(tmp_path, "absmax_1g.txt", 1e9, STEPS, 4,
                      lambda vin: nodes(vin, slope_to_cross(14), slope_to_cross(14)))
    lines = (tmp_path / "absmax_1g.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "absmax_1g.txt").write_text("\n".join(lines) + "\n")
    fails(argv_for(one), tmp_path, monkeypatch, capsys, "absmax_1g.txt:501: cannot parse")


def test_device_node_missing(tmp_path, monkeypatch, capsys):
    def without_vg3(vin):
        columns = nodes(vin, slope_to_cross(14), slope_to_cross(14))
        del columns["vg3"]
        return columns

    one = write_sweep(tmp_path, "absmax_1g.txt", 1e9, STEPS, 4, without_vg3)
    fails(argv_for(one), tmp_path, monkeypatch, capsys, "no column 'vg3'")


def test_options_must_pair(monkeypatch, capsys):
    argv = argv_for(["--file", "a.txt", "--file", "b.txt", "--freq", "1e9", "--steps", "20",
                     "--step-cycles", "4", "--read-cycles", "2", "--start", "0"])
    fails(argv, ROOT, monkeypatch, capsys, "every --file needs")


def test_same_frequency_twice(tmp_path, monkeypatch, capsys):
    one = write_sweep(tmp_path, "a.txt", 1e9, STEPS, 4, lambda vin: nodes(vin, 1.0, 1.0))
    two = write_sweep(tmp_path, "b.txt", 1e9, STEPS, 4, lambda vin: nodes(vin, 1.0, 1.0))
    fails(argv_for(one, two), tmp_path, monkeypatch, capsys, "same frequency")


def test_past_db_is_required(monkeypatch, capsys):
    fails(["absmax", "--devices", DEVICES], ROOT, monkeypatch, capsys, "required")


@pytest.mark.parametrize("freq, label", [(1e9, "1ghz"), (50e6, "50mhz"), (2.5e9, "2p5ghz"), (100e3, "100khz")])
def test_frequency_labels(freq, label):
    assert post.frequency_label(freq) == label


def load_absmax_generator():
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "doc"))
    spec = importlib.util.spec_from_file_location("make_absmax", root / "doc" / "make_absmax.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_swept_configuration(tmp_path):
    generator = load_absmax_generator()
    path = tmp_path / "absmax.toml"
    path.write_text('include = "signoff/ip.toml"\n\n[[bench]]\nname = "absmax"\n')
    assert generator.swept_configuration(path) == "signoff/ip.toml"
    path.write_text('[[bench]]\nname = "absmax"\n')
    with pytest.raises(SystemExit):
        generator.swept_configuration(path)
    with pytest.raises(SystemExit):
        generator.swept_configuration(tmp_path / "missing.toml")
