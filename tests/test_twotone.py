import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pinstack import twotone
from pinstack.measure import MeasureError, dbm
from signals import run_main, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

F1, F2 = 990e6, 1010e6
LEVEL_TIME, READ_TIME = 200e-9, 100e-9
OPTIONS = ["--f1", "990e6", "--f2", "1010e6", "--levels", "3",
           "--level-time", "200e-9", "--read-time", "100e-9"]


def uneven_time(stop, points_per_ns=40, seed=3):
    rng = np.random.default_rng(seed)
    count = int(points_per_ns * stop * 1e9)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, count))))
    return time * stop / time[-1]


def stepped(time, first, levels, step_db=5.0):
    level = np.clip(np.floor(time / LEVEL_TIME), 0, levels - 1)
    return first * 10 ** (level * step_db / 20)


def cubic_record(a1=8.0, a3=-200.0, first=0.005, levels=3, second_tone=1.0):
    """Two equal tones through y = a1 x + a3 x^3, stepped 5 dB every 200 ns."""
    time = uneven_time(levels * LEVEL_TIME)
    amplitude = stepped(time, first, levels)
    vin = amplitude * (np.sin(2 * np.pi * F1 * time) + second_tone * np.sin(2 * np.pi * F2 * time))
    return time, vin, a1 * vin + a3 * vin**3


def write_record(path, time, **vectors):
    write_wrdata(path, ["time"] + list(vectors), [time] + list(vectors.values()), digits=12)


def run(argv, folder, monkeypatch, capsys):
    return run_main(twotone.main, argv, folder, monkeypatch, capsys)


# Known cubic

def test_cubic_im3_and_intercept():
    a1, a3 = 8.0, -200.0
    time, vin, vout = cubic_record(a1, a3)
    levels = twotone.level_figures(time, vout, vin, F1, F2, 3, LEVEL_TIME, READ_TIME)
    for index, level in enumerate(levels):
        amplitude = 0.005 * 10 ** (index * 5 / 20)
        im3 = dbm(3 / 4 * abs(a3) * amplitude**3)
        tone = dbm(a1 * amplitude + 9 / 4 * a3 * amplitude**3)
        assert level["pin_dbm"] == pytest.approx(dbm(amplitude), abs=0.01)
        assert level["pout_dbm"] == pytest.approx(tone, abs=0.01)
        assert level["im3_low_dbm"] == pytest.approx(im3, abs=0.02)
        assert level["im3_high_dbm"] == pytest.approx(im3, abs=0.02)
        assert level["oip3_dbm"] == pytest.approx(tone + (tone - im3) / 2, abs=0.02)

    # 60 dB below the tones the extrapolation meets the cubic's own intercept
    intercept_dbm = dbm(a1 * math.sqrt(4 / 3 * abs(a1 / a3)))
    assert levels[0]["oip3_dbm"] == pytest.approx(intercept_dbm, abs=0.05)


def test_larger_im3_sets_the_intercept_in_either_order():
    time = uneven_time(LEVEL_TIME)
    vin = 0.01 * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    tones = 10 * vin
    strong, weak = 1e-4, 1e-5
    expected = dbm(0.1) + (dbm(0.1) - dbm(strong)) / 2
    results = []
    for low, high in ((strong, weak), (weak, strong)):
        vout = (tones + low * np.sin(2 * np.pi * (2 * F1 - F2) * time)
                + high * np.sin(2 * np.pi * (2 * F2 - F1) * time))
        (level,) = twotone.level_figures(time, vout, vin, F1, F2, 1, LEVEL_TIME, READ_TIME)
        assert level["im3_low_dbm"] == pytest.approx(dbm(low), abs=0.01)
        assert level["im3_high_dbm"] == pytest.approx(dbm(high), abs=0.01)
        assert level["oip3_dbm"] == pytest.approx(expected, abs=0.01)
        results.append(level)

    # tones given upper first still name the products by frequency
    vout = tones + strong * np.sin(2 * np.pi * (2 * F1 - F2) * time)
    (level,) = twotone.level_figures(time, vout, vin, F2, F1, 1, LEVEL_TIME, READ_TIME)
    assert level["im3_low_dbm"] == pytest.approx(dbm(strong), abs=0.01)
    assert level["im3_high_dbm"] < dbm(weak)


def test_intercept_formula():
    assert twotone.intercept(0.0, -40.0, -60.0) == pytest.approx(20.0)
    assert twotone.intercept(0.0, -60.0, -40.0) == pytest.approx(20.0)
    assert twotone.intercept(5.0, -25.0, -25.0) == pytest.approx(20.0)


def test_buried_levels_and_slopes():
    levels = [
        {"pin_dbm": -30.0, "im3_low_dbm": -100.0, "im3_high_dbm": -95.0, "oip3_dbm": 19.0},
        {"pin_dbm": -25.0, "im3_low_dbm": -80.0, "im3_high_dbm": -81.0, "oip3_dbm": 21.0},
    ]
    twotone.judge(levels, [-100.0, -100.0])
    assert levels[0]["buried"]
    assert not levels[1]["buried"]
    assert levels[1]["im3_slope"] == pytest.approx(3.0)
    assert twotone.summary(levels) == 21.0


def test_buried_in_either_order():
    for floors, buried in (([-200.0, -90.0], [False, True]), ([-90.0, -200.0], [True, False])):
        levels = [
            {"pin_dbm": -30.0, "im3_low_dbm": -85.0, "im3_high_dbm": -85.0, "oip3_dbm": 20.0},
            {"pin_dbm": -25.0, "im3_low_dbm": -85.0, "im3_high_dbm": -85.0, "oip3_dbm": 21.0},
        ]
        twotone.judge(levels, floors)
        assert [level["buried"] for level in levels] == buried
        assert twotone.summary(levels) == (20.0 if not buried[0] else 21.0)


def test_levels_must_rise():
    levels = [
        {"pin_dbm": -25.0, "im3_low_dbm": -80.0, "im3_high_dbm": -80.0},
        {"pin_dbm": -30.0, "im3_low_dbm": -95.0, "im3_high_dbm": -95.0},
    ]
    with pytest.raises(MeasureError, match="not driven harder"):
        twotone.judge(levels, [-150.0, -150.0])


def test_windows_and_frequencies_refused():
    with pytest.raises(MeasureError, match="whole number of common periods"):
        twotone.read_periods(F1, F2, 150e-9)
    with pytest.raises(MeasureError, match="same frequency"):
        twotone.common_period(F1, F1)
    with pytest.raises(MeasureError, match="whole number of hertz"):
        twotone.common_period(F1 + 0.5, F2)
    with pytest.raises(MeasureError, match="longer than a level"):
        twotone.level_windows(3, 100e-9, 200e-9)


# Command line

def test_command_line(tmp_path, monkeypatch, capsys):
    time, vin, vout = cubic_record()
    write_record(tmp_path / "twotone.txt", time, vout=vout, vin=vin)
    time, vin, vout = cubic_record(second_tone=0.0)
    write_record(tmp_path / "onetone.txt", time, vout=vout, vin=vin)
    code, figures, err = run(OPTIONS, tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert figures["levels"] == 3
    assert figures["buried_levels"] == 0
    assert figures["level2_im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert figures["oip3_dbm"] == pytest.approx(figures["level1_oip3_dbm"])
    assert figures["level3_floor_dbm"] < figures["level3_im3_low_dbm"] - 60


def test_floor_record_with_both_tones_fails(tmp_path, monkeypatch, capsys):
    time, vin, vout = cubic_record()
    write_record(tmp_path / "twotone.txt", time, vout=vout, vin=vin)
    write_record(tmp_path / "onetone.txt", time, vout=vout, vin=vin)
    code, figures, err = run(OPTIONS, tmp_path, monkeypatch, capsys)
    assert code == 1 and figures == {}
    assert "must hold one tone" in err


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    code, figures, err = run(OPTIONS, tmp_path, monkeypatch, capsys)
    assert code == 1 and figures == {}
    assert err.startswith("error: cannot read")


def test_garbled_record_fails(monkeypatch, capsys):
    code, figures, err = run(OPTIONS + ["--file", "twotone_garbled.txt"], CASES, monkeypatch, capsys)
    assert code == 1 and figures == {}
    assert "cannot parse" in err


def test_stopped_run_fails(tmp_path, monkeypatch, capsys):
    time, vin, vout = cubic_record()
    keep = time < 2.5 * LEVEL_TIME
    write_record(tmp_path / "twotone.txt", time[keep], vout=vout[keep], vin=vin[keep])
    write_record(tmp_path / "onetone.txt", time, vout=vout, vin=vin)
    code, figures, err = run(OPTIONS, tmp_path, monkeypatch, capsys)
    assert code == 1 and figures == {}
    assert "outside the record" in err


def test_missing_option_fails(tmp_path, monkeypatch, capsys):
    code, figures, err = run(OPTIONS[2:], tmp_path, monkeypatch, capsys)
    assert code == 1 and figures == {}
    assert "--f1" in err


# Document generator

def load_generator():
    spec = importlib.util.spec_from_file_location("make_twotone", ROOT / "doc" / "make_twotone.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class CubicModel:
    """Stand-in for the model: a cubic with 10 dB gain and OIP3 at +20 dBm."""

    def two_tone(self, f1_hz, f2_hz, input_dbm):
        pout = input_dbm + 10.0
        im3 = 3 * pout - 2 * 20.0
        return {"pout_dbm": pout, "im3_low_dbm": im3, "im3_high_dbm": im3 - 1.0, "oip3_dbm": 20.0}


def write_run(runs, corner, post_lines, exit_status=0):
    folder = runs / corner / "spec" / "twotone" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("trim_code = 9\nbias_drift_pct = 0.01\n")
    (folder / "post.log").write_text("\n".join(post_lines) + "\n")
    (folder / "cells.spice").write_text("".join(
        f"* {name}, extracted by the project\n.subckt {name} a b\n.ends {name}\n" for name in ("predriver", "divider", "core")))
    (runs / f"{corner}.log").write_text(f"exit {exit_status}\n")
    compression = runs / corner / "spec" / "p1db" / corner
    compression.mkdir(parents=True)
    (compression / "post.log").write_text("op1db_dbm = 13.7\nip1db_dbm = -7\n")


POST_LINES = [
    "tone_low_mhz = 990", "tone_high_mhz = 1010", "levels = 2",
    "level1_pin_dbm = -30", "level1_pout_dbm = -11", "level1_im3_low_dbm = -75.5",
    "level1_im3_high_dbm = -75", "level1_oip3_dbm = 21", "level1_floor_dbm = -80", "level1_buried = 1",
    "level2_pin_dbm = -25", "level2_pout_dbm = -6", "level2_im3_low_dbm = -60.5",
    "level2_im3_high_dbm = -60", "level2_oip3_dbm = 21", "level2_floor_dbm = -110", "level2_buried = 0",
    "level2_im3_slope = 3", "buried_levels = 1", "oip3_dbm = 21",
]


def test_table_rows(tmp_path):
    generator = load_generator()
    write_run(tmp_path, "tt", POST_LINES)
    run_record = generator.read_run(tmp_path, "tt")
    rows = generator.level_rows(run_record, CubicModel())
    assert len(rows) == 2
    first, second = rows
    assert first[0] == "1" and first[1] == "-30.00" and first[2] == "-11.00"
    assert first[3] == "-75.50" and first[4] == "-75.00" and first[5] == "21.00"
    assert "buried" in first[-1]
    assert "buried" not in second[-1]
    # the model at -25 dBm: Pout -15, IM3 -85 and -86, OIP3 +20
    assert second[7:10] == ["-85.00", "-86.00", "20.00"]


def test_stopped_run_is_kept(tmp_path):
    generator = load_generator()
    write_run(tmp_path, "ss_hot", [], exit_status=1)
    folder = tmp_path / "ss_hot" / "spec" / "twotone" / "ss_hot"
    (folder / "post.log").write_text("error: twotone.txt: no column 'vout'\n")
    run_record = generator.read_run(tmp_path, "ss_hot")
    rows = generator.level_rows(run_record, CubicModel())
    assert len(rows) == 1
    assert "no column 'vout'" in rows[0][-1]


def test_missing_model_file_fails(tmp_path):
    generator = load_generator()
    write_run(tmp_path, "tt", POST_LINES)
    with pytest.raises(SystemExit):
        generator.model_file(tmp_path, "tt")


def test_model_file_is_the_block_fit_beside_the_run(tmp_path):
    generator = load_generator()
    write_run(tmp_path, "tt", POST_LINES)
    beside = tmp_path / "tt" / "spec" / "model" / "tt"
    beside.mkdir(parents=True)
    (beside / "model_fit.json").write_text("{}")
    with pytest.raises(SystemExit):
        generator.model_file(tmp_path, "tt")
    fitted = tmp_path / "model" / "tt" / "spec" / "model" / "tt"
    fitted.mkdir(parents=True)
    (fitted / "model_fit.json").write_text("{}")
    assert generator.model_file(tmp_path, "tt") == fitted / "model_fit.json"


def test_section_states_the_distance_from_compression(tmp_path):
    generator = load_generator()
    write_run(tmp_path, "tt", POST_LINES)
    text = generator.corner_section(generator.read_run(tmp_path, "tt"), CubicModel())
    # strongest level -25 dBm a tone, -21.99 dBm for both, against -7 dBm
    assert "together 15.0 dB below it" in text
    assert "Level 1 does not clear the floor" in text


def test_missing_compression_run_fails(tmp_path):
    generator = load_generator()
    write_run(tmp_path, "tt", POST_LINES)
    for path in sorted((tmp_path / "tt" / "spec" / "p1db").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    with pytest.raises(SystemExit):
        generator.read_run(tmp_path, "tt")


def test_model_without_third_order_fails(tmp_path):
    class FlatModel:
        def two_tone(self, f1_hz, f2_hz, input_dbm):
            raise MeasureError("the model has no third-order term")

    generator = load_generator()
    write_run(tmp_path, "tt", POST_LINES)
    with pytest.raises(SystemExit):
        generator.level_rows(generator.read_run(tmp_path, "tt"), FlatModel())
