import copy
import json
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import make_datasheet as sheet  # noqa: E402
from make_datasheet import DatasheetError, Entry  # noqa: E402

from signals import stepped_tanh  # noqa: E402

CASES = ROOT / "tests" / "cases"


def entries(*pairs):
    return [Entry(where, value, "", "schematic") for where, value in pairs]


def write_wrdata(path, scale, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


# Reductions

@pytest.mark.parametrize("order", [1, -1])
def test_spread_over_corners(order):
    values = entries(("tt", 2.0), ("ss_hot", 5.0), ("ss_cold", 1.0))[::order]
    assert sheet.spread(values) == (1.0, 2.0, 5.0, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_typical_is_median_of_samples(order):
    values = entries(("tt sample 1", 3.0), ("tt sample 2", 1.0), ("tt sample 3", 2.5),
                     ("ss_hot sample 1", 9.0))[::order]
    assert sheet.spread(values) == (1.0, 2.5, 9.0, 4)


def test_spread_without_typical_corner():
    assert sheet.spread(entries(("ff_cold temp=85 vdd=3.135", 8.7)))[1] is None


def test_spread_of_nothing_fails():
    with pytest.raises(DatasheetError):
        sheet.spread([])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit(order):
    values = entries(("tt", 18.7), ("ss_hot", 18.1), ("ss_cold", 21.2))[::order]
    assert sheet.worst({"name": "gain", "min": 12}, values).where == "ss_hot"
    assert sheet.worst({"name": "nf", "max": 8}, values).where == "ss_cold"


def test_worst_without_limit_fails():
    with pytest.raises(DatasheetError):
        sheet.worst({"name": "loose"}, entries(("tt", 1.0)))


def test_parse_where():
    assert sheet.parse_where("ss_cold cpad=300f lbond=0.3n") == ("ss_cold", 0, {"cpad": "300f", "lbond": "0.3n"})
    assert sheet.parse_where("tt sample 12") == ("tt", 12, {})
    assert sheet.parse_where("ff_cold temp=85 vdd=3.135") == ("ff_cold", 0, {"temp": "85", "vdd": "3.135"})
    for garbled in ("", "tt sample x", "tt stray"):
        with pytest.raises(DatasheetError):
            sheet.parse_where(garbled)


def test_conditions_of_package_rows():
    row = {"name": "k_package", "at": {"lbond": ["0.3n", "1n"], "cpad": ["100f", "300f"]}}
    assert sheet.conditions_text(row, []) == "bond wire 0.3 and 1 nH, pad 100 and 300 fF"
    corners = [{"name": "tt"}, {"name": "ff_cold"}]
    row = {"name": "nf_ff_hot", "corners": ["ff_cold"], "at": {"temp": 85, "vdd": 3.135}}
    assert sheet.conditions_text(row, corners) == "VDD 3.135 V, 85 C, ff_cold only"


# Trim

def iq_trace(current_of_code, untrimmed=39e-3):
    """Summed choke current of the iq bench, with a settling tail after each code step."""
    stop = sheet.iq_bench.code_start(16)
    time = np.linspace(0.0, stop, 16001)
    current = np.full_like(time, untrimmed)
    previous = untrimmed
    for code in range(16):
        start = sheet.iq_bench.code_start(code)
        inside = time >= start
        final = current_of_code(code)
        tail = (previous - final) * np.exp(-(time[inside] - start) / 20e-9)
        current[inside] = final + tail
        previous = final
    return time, current


@pytest.mark.parametrize("current_of_code, code", [
    (lambda code: 30e-3 + code * 1e-3, 10),
    (lambda code: 30.4e-3 + code * 1e-3, 10),
    (lambda code: 30.6e-3 + code * 1e-3, 9),
    (lambda code: 50e-3 - code * 1e-3, 10),
])
def test_trim_reduction_known_code(current_of_code, code):
    time, current = iq_trace(current_of_code)
    untrimmed, by_code, best = sheet.trim_reduction(time, current)
    assert best == code
    # mid-scale is read in its own settled step of the sweep, not in the power-up hold
    assert untrimmed == pytest.approx(current_of_code(8), rel=1e-4)
    for each in range(16):
        assert by_code[each] == pytest.approx(current_of_code(each), rel=1e-4)


def iq_folder(folder, printed_code, printed_ma):
    folder.mkdir()
    time, current = iq_trace(lambda code: 30e-3 + code * 1e-3)
    write_wrdata(folder / "iq.txt", "time", {"time": time, "iq": current})
    (folder / "command.log").write_text(f"iq_untrimmed_ma = 39\ntrim_code = {printed_code}\n"
                                        f"iq_trimmed_ma = {printed_ma}\ncode  0: 30.0000 mA\n")
    return folder


def test_trim_record_agrees_with_printed_code(tmp_path):
    record = sheet.trim_record(iq_folder(tmp_path / "tt", 10, 40.0))
    assert record["code"] == 10
    assert record["trimmed"] == pytest.approx(40e-3, rel=1e-4)


@pytest.mark.parametrize("printed_code, printed_ma", [(9, 40.0), (10, 41.0)])
def test_trim_record_refuses_a_different_print(tmp_path, printed_code, printed_ma):
    with pytest.raises(DatasheetError):
        sheet.trim_record(iq_folder(tmp_path / "tt", printed_code, printed_ma))


def test_trim_record_missing_or_garbled_fails(tmp_path):
    folder = iq_folder(tmp_path / "tt", 10, 40.0)
    (folder / "command.log").unlink()
    with pytest.raises(DatasheetError):
        sheet.trim_record(folder)
    (folder / "command.log").write_text("trim_code = 10\niq_trimmed_ma = 40\n")
    (folder / "iq.txt").write_text("time iq\n0 1\n1e-6 oops\n2e-6 3\n")
    with pytest.raises(DatasheetError):
        sheet.trim_record(folder)
    (folder / "iq.txt").unlink()
    with pytest.raises(DatasheetError):
        sheet.trim_record(folder)


def test_trim_records_need_every_corner(tmp_path):
    (tmp_path / "spec" / "iq").mkdir(parents=True)
    iq_folder(tmp_path / "spec" / "iq" / "tt", 10, 40.0)
    iq_folder(tmp_path / "spec" / "iq" / "tt_sample_3", 10, 40.0)
    records = sheet.trim_records(tmp_path, ["tt"])
    assert sorted(records) == [("tt", 0), ("tt", 3)]
    with pytest.raises(DatasheetError):
        sheet.trim_records(tmp_path, ["tt", "ss_hot"])


# Run files

def test_read_config_follows_a_list_of_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "models"\n[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\n')
    (tmp_path / "cell.toml").write_text('[[cell]]\nname = "core"\n')
    (tmp_path / "top.toml").write_text('include = ["limits.toml", "cell.toml"]\n'
                                       '[[spec]]\nname = "flatness"\nfigure = "ac.flatness_db"\n')
    merged = sheet.read_config("top.toml", tmp_path)
    assert merged["kind"] == "models"
    assert [row["name"] for row in merged["spec"]] == ["gain", "flatness"]
    assert [cell["name"] for cell in merged["cell"]] == ["core"]


def test_read_config_missing_include_fails(tmp_path):
    (tmp_path / "top.toml").write_text('include = ["limits.toml"]\n')
    with pytest.raises(DatasheetError):
        sheet.read_config("top.toml", tmp_path)


def test_read_report_takes_the_file_time(tmp_path):
    (tmp_path / "report.json").write_text((CASES / "datasheet_report.json").read_text())
    os.utime(tmp_path / "report.json", (1797805290, 1797805290))
    info = sheet.read_report(tmp_path)
    assert info["time_from_file"]
    assert f"{info['time']:%Y-%m-%d %H:%M}" == "2026-12-20 22:21"
    assert info["verdict"] == "OPEN"


def test_read_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        sheet.read_report(tmp_path)
    (tmp_path / "report.json").write_text('{"version": "1.6c", "verdict": ')
    with pytest.raises(DatasheetError):
        sheet.read_report(tmp_path)
    report = json.loads((CASES / "datasheet_report.json").read_text())
    for change in ({"verdict": "PARTIAL"}, {"not_run": ["spec"]}, {"checks": {}}):
        (tmp_path / "report.json").write_text(json.dumps({**report, **change}))
        with pytest.raises(DatasheetError):
            sheet.read_report(tmp_path)


def test_row_status():
    report = json.loads((CASES / "datasheet_report.json").read_text())
    assert sheet.row_status(report, "gain") == (True, None)
    assert sheet.row_status(report, "f_high") == (False, None)
    assert sheet.row_status(report, "model_gain") == (False, "the model is not built yet")
    assert sheet.row_status(report, "nf") == (True, None)
    assert sheet.row_status(report, "nf_ff_hot") == (False, None)
    assert sheet.row_status(report, "oip3") == (None, None)
    with pytest.raises(DatasheetError):
        sheet.row_status(report, "power")


def test_status_text():
    assert sheet.status_text({"stretch": True}, entries(("tt", 1.0)), False, None) == "missed (stretch)"
    assert sheet.status_text({}, [], False, "not built") == "not run, pending"
    assert sheet.status_text({}, entries(("tt", 1.0)), True, None) == "met"


def test_read_values():
    table = sheet.read_values(CASES / "datasheet_values.csv")
    assert sheet.spread(table["f_low"]) == (15.4, 19.8, 28.5, 3)
    assert sheet.spread(table["iq_trimmed_mismatch"]) == (0.1, 0.5, 1.2, 4)
    assert sheet.worst({"name": "k_package", "min": 1}, table["k_package"]).where == "ss_cold cpad=300f lbond=0.3n"


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\ngain,tt,18.7\n",
    "row,where,value,unit,netlist\ngain,tt,high,dB,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_read_values_garbled_fails(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(DatasheetError):
        sheet.read_values(tmp_path / "values.csv")


def test_read_values_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        sheet.read_values(tmp_path / "values.csv")


def test_main_without_a_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sheet, "RUN", tmp_path / "pinstack")
    monkeypatch.setattr(sheet, "DOC", tmp_path)
    assert sheet.main([]) == 1
    assert "report.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.rst").exists()


def test_gaps():
    gaps = sheet.Gaps(["model"])
    gaps.missing("model", "no model figure")
    assert gaps.found == [("model", "no model figure")]
    with pytest.raises(DatasheetError, match="no absmax"):
        gaps.missing("absmax", "no absmax")
    with pytest.raises(DatasheetError):
        gaps.missing("", "no gain")
    with pytest.raises(DatasheetError):
        sheet.Gaps(["gain"])


# Absolute maximum input

def absmax_case():
    return json.loads((CASES / "datasheet_absmax.json").read_text())


def test_absmax_lowest_level():
    summary = sheet.absmax_summary(absmax_case(), 3.465)
    assert summary["1e9"] == {"corner": "ss_cold", "level_dbm": 1.0, "reached": True}
    assert summary["5e7"] == {"corner": "ss_cold", "level_dbm": -1.0, "reached": True}


def test_absmax_lowest_level_in_either_order():
    data = absmax_case()
    data["corners"] = dict(reversed(list(data["corners"].items())))
    assert sheet.absmax_summary(data, 3.465)["1e9"]["corner"] == "ss_cold"
    data["corners"]["tt"]["1e9"]["level_dbm"] = 0.5
    data["worst"]["1e9"] = {"corner": "tt", "level_dbm": 0.5, "reached": True}
    assert sheet.absmax_summary(data, 3.465)["1e9"]["corner"] == "tt"


def test_absmax_never_reached_gives_the_lowest_sweep_top():
    data = absmax_case()
    for corner in data["corners"].values():
        corner["1e9"].update(reached=False, level_dbm=None, margin_db=None)
    data["worst"]["1e9"] = {"corner": None, "level_dbm": None, "reached": False, "above_dbm": 2.5}
    assert sheet.absmax_summary(data, 3.465)["1e9"] == {"corner": "ff_cold", "level_dbm": 2.5, "reached": False}
    data["worst"]["1e9"]["above_dbm"] = 4.0
    with pytest.raises(DatasheetError):
        sheet.absmax_summary(data, 3.465)


def test_absmax_refuses_a_wrong_worst():
    data = absmax_case()
    data["worst"]["1e9"] = {"corner": "tt", "level_dbm": 3.0, "reached": True}
    with pytest.raises(DatasheetError, match="lowest"):
        sheet.absmax_summary(data, 3.465)


def test_absmax_undecided_or_garbled_fails():
    cases = []
    data = absmax_case()
    data["corners"]["ff_cold"]["5e7"]["top_dbm"] = -2.0
    cases.append(data)
    data = absmax_case()
    del data["corners"]["tt"]["5e7"]
    cases.append(data)
    data = absmax_case()
    data["corners"]["tt"]["1e9"]["level_dbm"] = "high"
    cases.append(data)
    data = absmax_case()
    data["corners"]["tt"]["1e9"]["margin_db"] = None
    cases.append(data)
    data = absmax_case()
    del data["corners"]["ff_cold"]["5e7"]["top_dbm"]
    cases.append(data)
    data = absmax_case()
    data["corners"]["tt"]["1e9"]["reached"] = 1
    cases.append(data)
    data = absmax_case()
    del data["worst"]
    cases.append(data)
    for data in cases:
        with pytest.raises(DatasheetError):
            sheet.absmax_summary(copy.deepcopy(data), 3.465)
    with pytest.raises(DatasheetError):
        sheet.absmax_summary(absmax_case(), 3.3)
    with pytest.raises(DatasheetError, match="ss_hot"):
        sheet.absmax_summary(absmax_case(), 3.465, ["tt", "ss_hot", "ss_cold", "ff_cold"])


# Bench records

CONFIG = {"bench": [
    {"name": "p1db", "post": "python3 -m pinstack.post p1db --freq 1e9 --steps 22 --step-cycles 20 "
                             "--read-cycles 10 --start 0"},
    {"name": "stress", "post": "python3 -m pinstack.post stress --devices devices.txt "
                               "--file slow.txt --freq 50e6 --steps 4 --step-cycles 20 --read-cycles 10 --start 0 "
                               "--file fast.txt --freq 1e9 --steps 6 --step-cycles 8 --read-cycles 4 --start 1e-9"},
]}


def test_post_options():
    options = sheet.post_options(CONFIG, "p1db")
    assert (options.freq, options.steps, options.step_cycles, options.read_cycles, options.start) == \
        (1e9, 22, 20, 10, 0.0)
    assert sheet.stress_options(CONFIG) == ("fast.txt", "devices.txt", 1e9, 6, 8, 4, 1e-9)
    with pytest.raises(DatasheetError):
        sheet.post_options(CONFIG, "ac")
    with pytest.raises(DatasheetError):
        sheet.post_options({"bench": [{"name": "p1db", "post": "python3 -m pinstack.post p1db --freq x"}]},
                           "p1db")


def test_share_sweep_known_shares(tmp_path):
    freq, steps, step_cycles, read_cycles, start = 1e9, 12, 20, 10, 0.0
    time, vin, vout = stepped_tanh(freq, steps, step_cycles, start, points_per_cycle=60)
    # node voltages whose device swings are 1, 2 and 3 times the input
    write_wrdata(tmp_path / "stress_1g.txt", "time", {"time": time, "vout": vout, "vin": vin,
                                                     "n1": 1 * vin, "n2": 3 * vin, "outp": 6 * vin})
    devices = {"m1p": ["n1", "g1", "0", "0"], "m2p": ["n2", "g2", "n1", "0"], "m3p": ["outp", "g3", "n2", "n2"]}
    result, shares = sheet.share_sweep(tmp_path / "stress_1g.txt", devices, freq, steps, step_cycles,
                                       read_cycles, start)
    assert shares.shape == (steps, 3)
    assert np.allclose(shares, [1 / 6, 2 / 6, 3 / 6], atol=1e-3)
    assert len(result["pin_dbm"]) == steps
    del devices["m2p"]
    with pytest.raises(DatasheetError):
        sheet.share_sweep(tmp_path / "stress_1g.txt", devices, freq, steps, step_cycles, read_cycles, start)


def test_stability_curves_match_the_figures():
    freq, curves = sheet.stability_curves(CASES / "sp.txt")
    from pinstack import measure
    from pinstack.post import complex_vector, read_wrdata
    _, vectors = read_wrdata(CASES / "sp.txt", "frequency")
    s = np.empty((len(freq), 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            s[:, row, column] = complex_vector(vectors, f"s_{row + 1}_{column + 1}", CASES / "sp.txt")
    figures = measure.stability_figures(freq, s)
    assert curves["K, differential"].min() == pytest.approx(figures["k_min_dd"])
    assert curves["mu, common mode"].min() == pytest.approx(figures["mu_min_cc"])


def test_gain_curve_garbled_fails():
    with pytest.raises(DatasheetError):
        sheet.gain_curve(CASES / "ac_garbled.txt")
    freq, gain = sheet.gain_curve(CASES / "ac.txt")
    assert gain.max() == pytest.approx(20.0, abs=0.1)


# README parts

def test_readme_parts():
    diagram, pins, procedure = sheet.readme_parts((ROOT / "README.md").read_text())
    assert "INP" in diagram and "OUTN" in diagram
    assert [row[0] for row in pins][:2] == ["VDD, VSS", "INP, INN"]
    assert "40 mA" in procedure and "`" not in procedure.replace("``", "")


def test_readme_without_trim_section_fails():
    text = (ROOT / "README.md").read_text().replace("## Trim procedure", "## Trimming")
    with pytest.raises(DatasheetError):
        sheet.readme_parts(text)


def write_sp(folder, reflections):
    """An sp.txt whose ports 1 and 2 reflect by the given amounts and couple to nothing."""
    folder.mkdir(parents=True)
    freq = np.logspace(6, 10, 9)
    names = [f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    lines = ["frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, value in enumerate(freq):
        cells = []
        for name in names:
            diagonal = {"s_1_1": reflections[0], "s_2_2": reflections[1]}.get(name, 0.0)
            cells += [f"{diagonal[index] if np.ndim(diagonal) else diagonal:.9g}", "0"]
        lines.append(f"{value:.9g} " + " ".join(cells))
    (folder / "sp.txt").write_text("\n".join(lines) + "\n")


def test_input_match_takes_the_worst_up_to_the_band_edge(tmp_path):
    run = tmp_path / "run"
    rising = np.array([0.01, 0.01, 0.01, 0.05, 0.1, 0.1, 0.2, 0.5, 0.9])
    write_sp(run / "spec" / "sp" / "tt", (0.1, 0.1))
    write_sp(run / "spec" / "sp" / "ss_hot", (rising, rising))
    match = sheet.input_match(run, ["tt", "ss_hot"])
    assert match["tt"] == pytest.approx(-20.0, abs=1e-6)
    # the worst point at or below 1.2 GHz is the 1 GHz point, 0.2
    assert match["ss_hot"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)


def test_input_match_without_a_run_fails(tmp_path):
    with pytest.raises(DatasheetError):
        sheet.input_match(tmp_path, ["tt"])


# Assembled IP

PINS_LEF = CASES / "datasheet_pins.lef"


def places_by_pin():
    places = {}
    for place in sheet.pin_places(sheet.read_lef(PINS_LEF)):
        places.setdefault(place.pin, []).append(place)
    return places


def test_read_lef_known_macro():
    macro = sheet.read_lef(PINS_LEF)
    assert (macro.left, macro.bottom, macro.width, macro.height) == (-50.0, -20.0, 300.0, 100.0)
    assert sorted(macro.pins) == ["inn", "inp", "iref", "outn", "outp", "trim0", "trim1", "vdd", "vss"]
    assert macro.pins["vdd"].use == "POWER"
    assert macro.pins["outn"].rects == [sheet.Rect("met5", 150.0, 60.0, 156.0, 80.0)]
    assert len(macro.pins["vss"].rects) == 2


def test_pin_places_from_the_lower_left_corner():
    places = places_by_pin()
    inp, = places["INP"]
    assert (inp.side, inp.layer, inp.x1, inp.x2, inp.y1, inp.y2) == ("bottom", "metal4", 150, 154, 0, 20)
    outn, = places["OUTN"]
    assert (outn.side, outn.x1, outn.x2, outn.y1, outn.y2) == ("top", 200, 206, 80, 100)
    iref, = places["IREF"]
    assert (iref.side, iref.x1, iref.x2, iref.y1, iref.y2) == ("right", 280, 300, 30, 31)
    assert [(place.side, place.rail, place.x1) for place in places["VSS"]] == [("left", True, 8), ("right", True, 287)]
    assert sheet.pin_position_rows(places["OUTP"]) == [["OUTP", "top edge", "metal5", "140 to 146", "80 to 100"]]
    assert sheet.pin_position_rows(places["VDD"])[1] == ["VDD", "right rail", "metal5", "295 to 300", "10 to 100"]


def test_pin_map_text():
    macro = sheet.read_lef(PINS_LEF)
    assert sheet.pin_map_text(macro, sheet.pin_places(macro)) == (
        "OUTP and OUTN are on the top edge in metal5, from left to right. "
        "INP and INN are on the bottom edge in metal4, from left to right. "
        "TRIM1, TRIM0 and IREF are on the right edge in metal4, from top to bottom. "
        "VDD and VSS are metal5 rails 5 um wide along the left and right sides, VSS inside and VDD outside.")


def test_pin_names():
    assert sheet.pin_names(["TRIM3", "TRIM2", "TRIM1", "TRIM0", "IREF"]) == "TRIM3 to TRIM0 and IREF"
    assert sheet.pin_names(["D0", "D1", "D2"]) == "D0 to D2"
    assert sheet.pin_names(["D0", "D2", "D3"]) == "D0, D2 and D3"
    assert sheet.pin_names(["OUTP"]) == "OUTP"


def write_lef(folder, old, new):
    path = folder / "pins.lef"
    path.write_text(PINS_LEF.read_text().replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("SIZE 300.000 BY 100.000 ;", ""),
    ("SIZE 300.000 BY 100.000 ;", "SIZE 300.000 BY wide ;"),
    ("RECT 100.000 -20.000 104.000 0.000 ;", "RECT 100.000 -20.000 104.000 ;"),
    ("RECT 100.000 -20.000 104.000 0.000 ;", "RECT 100.000 -20.000 104.000 low ;"),
    ("RECT 100.000 -20.000 104.000 0.000 ;", ""),
    ("RECT 100.000 -20.000 104.000 0.000 ;", "POLYGON 100 -20 104 -20 104 0 ;"),
    ("MACRO pinstack", "MACRO pinstack_old"),
])
def test_read_lef_garbled_fails(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        sheet.read_lef(write_lef(tmp_path, old, new))


def test_read_lef_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        sheet.read_lef(tmp_path / "pinstack.lef")


@pytest.mark.parametrize("old, new", [
    ("RECT 100.000 -20.000 104.000 0.000 ;", "RECT 100.000 -15.000 104.000 0.000 ;"),
    ("RECT 100.000 -20.000 104.000 0.000 ;", "RECT 100.000 -30.000 104.000 0.000 ;"),
    ("RECT 230.000 10.000 250.000 11.000 ;", "RECT 230.000 60.000 250.000 80.000 ;"),
])
def test_pin_places_off_the_edge_or_in_a_corner_fails(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        sheet.pin_places(sheet.read_lef(write_lef(tmp_path, old, new)))


def test_readme_pins_against_the_lef():
    names = sheet.readme_pin_names([["VDD, VSS"], ["INP, INN"], ["OUTP, OUTN"], ["IREF"], ["TRIM1..TRIM0"]])
    assert names == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IREF", "TRIM1", "TRIM0"]
    macro = sheet.read_lef(PINS_LEF)
    sheet.check_pins(names, macro, "pins.lef")
    with pytest.raises(DatasheetError, match="TRIM3"):
        sheet.check_pins(names + ["TRIM3"], macro, "pins.lef")
    with pytest.raises(DatasheetError, match="IREF"):
        sheet.check_pins([name for name in names if name != "IREF"], macro, "pins.lef")
    with pytest.raises(DatasheetError):
        sheet.readme_pin_names([["TRIM[3:0]"]])


def size_report(area, size_text=None):
    report = {"figures": {} if area is None else {"pinstack.area_um2": area}, "checks": {}}
    if size_text is not None:
        report["checks"]["lef"] = {"items": [{"name": "pinstack/size", "status": "pass", "text": size_text}]}
    return report


def test_ip_size():
    assert sheet.ip_size(size_report(30000.0), (300.0, 100.0)) == (30000.0, 300.0, 100.0)
    assert sheet.ip_size(size_report(30000.0, "300 by 100 um"), None) == (30000.0, 300.0, 100.0)
    assert sheet.ip_size(size_report(30000.0, "300 by 100 um"), (300.0, 100.0)) == (30000.0, 300.0, 100.0)
    report = size_report(30000.0)
    report["figures"].update({"pinstack.width_um": 300.0, "pinstack.height_um": 100.0})
    assert sheet.ip_size(report, None)[1:] == (300.0, 100.0)


@pytest.mark.parametrize("report, lef_sides", [
    (size_report(60000.0), (300.0, 100.0)),
    (size_report(30000.0, "100 by 300 um"), (300.0, 100.0)),
    (size_report(30000.0, "300 x 100"), (300.0, 100.0)),
    (size_report(None), (300.0, 100.0)),
    (size_report(30000.0), None),
])
def test_ip_size_wrong_or_missing_fails(report, lef_sides):
    with pytest.raises(DatasheetError):
        sheet.ip_size(report, lef_sides)


def test_check_unchanged(tmp_path):
    path = tmp_path / "pinstack.lef"
    path.write_text("MACRO pinstack\n")
    report = {"inputs": {str(path): "82d28c21534c160b280335fbc2f08acd5860202eee7a1ecee9f879acbf5366a1"}}
    sheet.check_unchanged(report, path, "E")
    sheet.check_unchanged({"inputs": {}}, path, "E")
    path.write_text("MACRO pinstack\nSIZE 1 BY 2 ;\n")
    with pytest.raises(DatasheetError, match="changed since run E"):
        sheet.check_unchanged(report, path, "E")


CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_ip_note_groups_rows_by_corners():
    config = {"spec": [{"name": "ip_gain", "corners": ["tt"]},
                       {"name": "ip_stress_vds", "corners": ["tt", "ss_cold"]},
                       {"name": "ip_stress_vdg", "corners": ["tt", "ss_cold"]},
                       {"name": "ip_rf_loop"}]}
    note = sheet.ip_note(config, "signoff/ip.toml", "E", CORNERS)
    assert "on the rows listed in signoff/ip.toml at the corners named there: ip_gain at tt, ip_stress_vds and " \
           "ip_stress_vdg each at tt and ss_cold, and ip_rf_loop at every corner." in note
    assert "Every other row of the whole driver comes from run A" in note
    with pytest.raises(DatasheetError):
        sheet.ip_note({"spec": []}, "signoff/ip.toml", "E", CORNERS)


def test_ip_note_names_every_row_of_the_configuration():
    config = sheet.read_config(sheet.IP_CONFIG)
    note = sheet.ip_note(config, sheet.IP_CONFIG, "E", CORNERS)
    for row in config["spec"]:
        assert row["name"] in note


def test_deliverables():
    config = {"library": {"layout": "build/layout/pinstack.gds", "lef": "build/layout/pinstack.lef"},
              "cell": [{"name": "pinstack", "extracted": "build/layout/pinstack.extracted.spice"}]}
    table = sheet.deliverables(config)
    for path in ("build/layout/pinstack.gds", "build/layout/pinstack.lef", "build/layout/pinstack.extracted.spice",
                 "circuits/*.spice", "pinstack/model.py", "signoff/*.toml"):
        assert f"``{path}``" in table
    assert table.count("     - no") == 3 and table.count("     - yes") == 4
    del config["library"]["lef"]
    with pytest.raises(DatasheetError):
        sheet.deliverables(config)
    with pytest.raises(DatasheetError):
        sheet.deliverables({"library": {"layout": "a.gds", "lef": "a.lef"}, "cell": []})


def test_figure_rows_name_the_assembled_ip():
    config = {"kind": "analog", "library": {"layout": "build/layout/pinstack.gds"}, "cell": [], "corner": [],
              "spec": [{"name": "ip_gain", "figure": "tone.gain_db", "min": 12, "unit": "dB", "corners": ["tt"]},
                       {"name": "model_gain", "figure": "model.gain_error_db", "max": 0.5, "unit": "dB"}]}
    report = {"checks": {"spec": {"items": [{"name": "ip_gain", "status": "pass"},
                                            {"name": "model_gain", "status": "pass"}]}}}
    table = {"ip_gain": entries(("tt", 21.5)), "model_gain": entries(("tt", 0.1))}
    body, model_rows = sheet.figure_rows(config, table, {"report": report}, "E", sheet.Gaps(),
                                         named=sheet.IP_SOURCE)
    assert body[0][7] == "assembled IP extracted flat, run E"
    assert body[1][7] == "model, run E"
    assert len(model_rows) == 1


def test_absmax_config():
    assert sheet.absmax_config(absmax_case()) is None
    assert sheet.absmax_config({**absmax_case(), "config": "signoff/ip.toml"}) == "signoff/ip.toml"
    for garbled in ("", 3, ["signoff/ip.toml"]):
        with pytest.raises(DatasheetError):
            sheet.absmax_config({**absmax_case(), "config": garbled})


def absmax_text(data):
    table = {name: entries(("tt vdd=3.465", 1.5)) for name in
             ("stress_vds", "stress_vgs", "stress_vdg", "powerup_vds", "powerup_vgs", "powerup_vdg")}
    ip_table = {name: entries(("ss_cold vdd=3.465", 1.7)) for name in
                ("ip_stress_vds", "ip_stress_vgs", "ip_stress_vdg")}
    core_table = {"stress_vds": entries(("tt vdd=3.465", 1.6))}
    corners = list(data["corners"])
    return sheet.absmax_section(sheet.absmax_summary(data, 3.465), data, table, ip_table, core_table, corners,
                                3.465)


def test_absmax_section_names_only_the_source_it_has():
    text = " ".join(absmax_text(absmax_case()).split())
    assert "as recorded in build/absmax/absmax.json, which does not name the configuration it ran on" in text
    assert "1.700 V (assembled IP, run E)" in text and "1.600 V in VDS (core alone, run B)" in text
    text = " ".join(absmax_text({**absmax_case(), "config": "signoff/ip.toml"}).split())
    assert "at 3.465 V, on signoff/ip.toml (run of" in text
    assert "does not name" not in text
    ip_less = absmax_case()
    with pytest.raises(DatasheetError):
        sheet.absmax_section(sheet.absmax_summary(ip_less, 3.465), ip_less, {}, {}, {}, list(ip_less["corners"]),
                             3.465)


# standby levels of the inner nodes

def standby_run(root, levels):
    for corner, (op, end) in levels.items():
        folder = root / "spec" / "standby" / f"{corner}_vdd_3.465"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"op_{node}_v = {op}\n" for node, _ in sheet.STANDBY_NODES))
        (folder / "post.log").write_text("".join(f"{node}_end_v = {end}\n" for node, _ in sheet.STANDBY_NODES))


def test_standby_nodes_pair_the_operating_point_with_the_transient(tmp_path):
    standby_run(tmp_path, {"tt": (1.4, 1.41), "ss_hot": (1.5, 1.49)})
    text = sheet.standby_nodes(tmp_path, ["tt", "ss_hot"], 3.465)
    assert "1.400 / 1.410" in text and "1.500 / 1.490" in text
    assert text.index("tt") < text.index("ss_hot")


def test_standby_nodes_without_a_level_fail(tmp_path):
    standby_run(tmp_path, {"tt": (1.4, 1.41)})
    (tmp_path / "spec" / "standby" / "tt_vdd_3.465" / "post.log").write_text("n1p_end_v = 1.41\n")
    with pytest.raises(DatasheetError, match="standby level"):
        sheet.standby_nodes(tmp_path, ["tt"], 3.465)


def test_enable_plot_needs_its_vectors(tmp_path):
    path = tmp_path / "enable_cycle.txt"
    time = np.linspace(0, 100e-9, 2001)
    write_wrdata(path, "time", {"time": time, "vout": np.sin(2 * np.pi * 1e9 * time)})
    with pytest.raises(DatasheetError, match="stage"):
        sheet.plot_enable(path)
