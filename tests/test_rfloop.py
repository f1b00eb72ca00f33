import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pinstack import deck, measure, post
from pinstack.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import rfloop  # noqa: E402


# Synthetic probe records
#
# The loop is an amplifier whose open-circuit output is -A v_f behind Zo
# (the return side r), loaded at the break by Zi (the forward side f), so
# its loop gain is A Zi / (Zi + Zo). The probe is a voltage source from x to
# the other side and a current source into x, solved by nodal analysis.

def probe_records(amplifier, z_in, z_out, side="r"):
    records = {}
    for injection in ("v", "i"):
        vx, ix = [], []
        for gain, zi, zo in zip(amplifier, z_in, z_out):
            # unknowns v_r, v_f, branch current from x to the other side
            sign_r, sign_f = (1, -1) if side == "r" else (-1, 1)
            matrix = np.array([
                [1 / zo, gain / zo, sign_r],
                [0, 1 / zi, sign_f],
                [sign_r, sign_f, 0],
            ], dtype=complex)
            drive = np.zeros(3, dtype=complex)
            if injection == "v":
                drive[2] = 1
            else:
                drive[0 if side == "r" else 1] = 1
            v_r, v_f, branch = np.linalg.solve(matrix, drive)
            vx.append(v_r if side == "r" else v_f)
            ix.append(branch)
        records[injection] = (np.array(vx), np.array(ix))
    return records


def loop_of(records):
    return measure.tian_loop_gain(*records["v"], *records["i"])


def two_pole(freq, dc_gain=100.0, pole1=1e6, pole2=300e6):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def band_pass(freq, mid_gain=2.0, zero=2e6, pole1=1e9, pole2=5e9):
    s = 1j * freq
    return mid_gain * (s / zero) / ((1 + s / zero) * (1 + s / pole1) * (1 + s / pole2))


def impedances(freq):
    """A gate with its bias resistor and capacitance on one side, Rf on the other."""
    s = 2j * np.pi * freq
    z_in = 1 / (1 / 120.0 + s * 3e-12)
    z_out = np.full(len(freq), 355.0 + 0j)
    return z_in, z_out


def records_for(loop_gain, freq, side="r"):
    z_in, z_out = impedances(freq)
    amplifier = loop_gain * (z_in + z_out) / z_in
    return probe_records(amplifier, z_in, z_out, side)


# Tian's formula

@pytest.mark.parametrize("side", ["r", "f"])
def test_tian_recovers_the_loop_gain(side):
    freq = np.logspace(5, 11, 121)
    recovered = loop_of(records_for(two_pole(freq), freq, side))
    assert np.allclose(recovered, two_pole(freq), rtol=1e-9)


def test_voltage_injection_alone_is_not_the_loop_gain():
    freq = np.logspace(5, 11, 121)
    records = records_for(two_pole(freq), freq)
    vx, _ = records["v"]
    return_ratio = -(vx - 1) / vx
    assert not np.allclose(return_ratio, two_pole(freq), rtol=0.1)


def test_two_pole_margin_from_tian_records():
    freq = np.logspace(5, 11, 241)
    figures = measure.loop_margins(freq, loop_of(records_for(two_pole(freq), freq)))
    ugf = brentq(lambda f: abs(two_pole(f)) - 1, 1e6, 1e10)
    margin = 180 - np.degrees(np.arctan(ugf / 1e6) + np.arctan(ugf / 300e6))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert figures["peak_db"] == pytest.approx(20 * np.log10(abs(two_pole(1e5))), abs=0.001)


def test_band_pass_margins_at_both_crossings():
    freq = np.logspace(4, 11, 281)
    figures = measure.loop_margins(freq, loop_of(records_for(band_pass(freq), freq)), ac_coupled=True)

    peak = freq[np.argmax(abs(band_pass(freq)))]
    lower = brentq(lambda f: abs(band_pass(f)) - 1, 1e4, peak)
    upper = brentq(lambda f: abs(band_pass(f)) - 1, peak, 1e11)
    phase = lambda f: 90 - np.degrees(np.arctan(f / 2e6) + np.arctan(f / 1e9) + np.arctan(f / 5e9))
    assert phase(lower) > 0 > phase(upper)
    (found_lower, margin_lower), (found_upper, margin_upper) = figures["crossings"]
    assert found_lower == pytest.approx(lower, rel=0.005)
    assert found_upper == pytest.approx(upper, rel=0.005)
    assert margin_lower == pytest.approx(180 - phase(lower), abs=0.2)
    assert margin_upper == pytest.approx(180 + phase(upper), abs=0.2)
    assert figures["pm_deg"] == pytest.approx(min(margin_lower, margin_upper), abs=1e-9)
    assert figures["ugf_hz"] == pytest.approx(upper, rel=0.005)


def high_pass_loop(freq, gain, zero, zeros, pole1, pole2):
    s = 1j * freq
    return gain * (s / zero) ** zeros / ((1 + s / zero) ** zeros * (1 + s / pole1) * (1 + s / pole2))


@pytest.mark.parametrize(
    "zeros, pole1, pole2, worse",
    [(1, 0.3e9, 1e9, "upper"), (2, 3e9, 10e9, "lower")],
)
def test_worst_crossing_sets_the_margin(zeros, pole1, pole2, worse):
    freq = np.logspace(4, 11, 281)
    loop_gain = lambda f: high_pass_loop(f, 10.0, 2e6, zeros, pole1, pole2)
    peak = freq[np.argmax(abs(loop_gain(freq)))]
    crossings = [brentq(lambda f: abs(loop_gain(f)) - 1, *span) for span in ((1e4, peak), (peak, 1e11))]
    phase = lambda f: np.degrees(zeros * (np.pi / 2 - np.arctan(f / 2e6)) - np.arctan(f / pole1) - np.arctan(f / pole2))
    margins = [180 - abs(phase(f)) for f in crossings]
    assert (margins[1] < margins[0]) == (worse == "upper")

    figures = measure.loop_margins(freq, loop_gain(freq), ac_coupled=True)
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.3)
    assert figures["pm_upper_deg"] == pytest.approx(margins[1], abs=0.3)


def test_positive_feedback_is_refused():
    freq = np.logspace(5, 11, 121)
    with pytest.raises(MeasureError, match="near 0 deg"):
        measure.loop_margins(freq, loop_of(records_for(-two_pole(freq), freq)))


def test_tian_records_must_agree_in_length():
    freq = np.logspace(5, 11, 121)
    records = records_for(two_pole(freq), freq)
    vx, ix = records["i"]
    with pytest.raises(MeasureError, match="length"):
        measure.tian_loop_gain(*records["v"], vx[:-1], ix[:-1])


def test_tian_records_must_be_finite():
    freq = np.logspace(5, 11, 121)
    records = records_for(two_pole(freq), freq)
    vx, ix = records["v"]
    vx = vx.copy()
    vx[5] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.tian_loop_gain(vx, ix, *records["i"])


@pytest.mark.parametrize(
    "loop_gain, ac_coupled, message",
    [
        (lambda f: 0.5 * band_pass(f), True, "never exceeds 1"),
        (lambda f: band_pass(f, pole1=1e12, pole2=1e13), True, "top of the sweep"),
        (lambda f: band_pass(f, zero=1e3), True, "bottom of the sweep"),
    ],
)
def test_loop_without_margin(loop_gain, ac_coupled, message):
    freq = np.logspace(4, 11, 141)
    with pytest.raises(MeasureError, match=message):
        measure.loop_margins(freq, loop_gain(freq), ac_coupled=ac_coupled)


# Post-processing of the bench's records

def write_complex(path, freq, columns):
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<17}" for name in names) + "\n")
        for row in range(len(freq)):
            values = [freq[row]]
            for vector in columns.values():
                values += [vector[row].real, vector[row].imag]
            handle.write("".join(f" {value: .10e}" for value in values) + "\n")


def write_bench(folder, freq, gains):
    """gains maps (mode, arm) to a loop gain; writes the four records."""
    for mode in ("dm", "cm"):
        records = {arm: records_for(gains[(mode, arm)], freq) for arm in ("p", "n")}
        for injection in ("v", "i"):
            columns = {}
            for arm in ("p", "n"):
                vx, ix = records[arm][injection]
                columns[f"vx_{arm}"], columns[f"ix_{arm}"] = vx, ix
            write_complex(folder / f"rfloop_{mode}_{injection}.txt", freq, columns)


def run_post(folder, monkeypatch, capsys, argv=("rfloop",)):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(list(argv))
    captured = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in (line.split(" = ") for line in captured.out.splitlines()))
    return code, figures, captured.err


def margin_of(loop_gain, freq):
    return measure.loop_margins(freq, loop_gain, ac_coupled=True)["pm_deg"]


@pytest.mark.parametrize("weak", [("dm", "p"), ("dm", "n"), ("cm", "p"), ("cm", "n")])
def test_bench_takes_the_worst_arm_and_mode(weak, tmp_path, monkeypatch, capsys):
    freq = np.logspace(4, 11, 281)
    strong, poor = band_pass(freq), band_pass(freq, mid_gain=6.0, pole1=0.5e9, pole2=2e9)
    gains = {(mode, arm): poor if (mode, arm) == weak else strong for mode in ("dm", "cm") for arm in ("p", "n")}
    write_bench(tmp_path, freq, gains)
    code, figures, err = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert margin_of(poor, freq) < margin_of(strong, freq) - 10
    assert figures["pm_deg"] == pytest.approx(margin_of(poor, freq), abs=0.05)
    other = "cm" if weak[0] == "dm" else "dm"
    assert figures[f"pm_{weak[0]}_deg"] == pytest.approx(margin_of(poor, freq), abs=0.05)
    assert figures[f"pm_{other}_deg"] == pytest.approx(margin_of(strong, freq), abs=0.05)
    assert f"{weak[0]} arm {weak[1]} crosses unity" in err


def test_bench_record_missing(tmp_path, monkeypatch, capsys):
    freq = np.logspace(4, 11, 141)
    write_bench(tmp_path, freq, {(mode, arm): band_pass(freq) for mode in ("dm", "cm") for arm in ("p", "n")})
    (tmp_path / "rfloop_cm_i.txt").unlink()
    code, figures, err = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {}
    assert err.startswith("error:") and "rfloop_cm_i.txt" in err


def test_bench_column_missing(tmp_path, monkeypatch, capsys):
    freq = np.logspace(4, 11, 141)
    records = records_for(band_pass(freq), freq)
    for mode in ("dm", "cm"):
        for injection in ("v", "i"):
            vx, ix = records[injection]
            write_complex(tmp_path / f"rfloop_{mode}_{injection}.txt", freq,
                          {"vx_p": vx, "ix_p": ix, "vx_n": vx})
    code, figures, err = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {}
    assert "no column 'ix_n'" in err


def test_bench_records_on_other_frequencies(tmp_path, monkeypatch, capsys):
    freq = np.logspace(4, 11, 141)
    write_bench(tmp_path, freq, {(mode, arm): band_pass(freq) for mode in ("dm", "cm") for arm in ("p", "n")})
    shifted = freq * 1.01
    records = records_for(band_pass(shifted), shifted)
    vx, ix = records["i"]
    write_complex(tmp_path / "rfloop_dm_i.txt", shifted, {"vx_p": vx, "ix_p": ix, "vx_n": vx, "ix_n": ix})
    code, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "same frequencies" in err


def test_bench_garbled_record(tmp_path, monkeypatch, capsys):
    freq = np.logspace(4, 11, 141)
    write_bench(tmp_path, freq, {(mode, arm): band_pass(freq) for mode in ("dm", "cm") for arm in ("p", "n")})
    path = tmp_path / "rfloop_dm_v.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "rfloop_dm_v.txt:8: cannot parse" in err


# Finding and breaking Rf

def test_break_in_the_shared_arm_definition():
    text, probes = rfloop.break_loops((CASES / "rfloop_schematic.spice").read_text())
    lines = text.splitlines()
    assert "xrf out rfloop0 vss sky130_fd_pr__res_high_po w=5.73 l=5" in lines
    assert "vrfloop0 rfloop0 feedback dc 0 ac 0" in lines
    assert "irfloop0 0 rfloop0 dc 0 ac 0" in lines
    assert lines.index("vrfloop0 rfloop0 feedback dc 0 ac 0") < lines.index(".ends core_arm")
    assert "xcf feedback g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16" in lines
    assert probes == {
        "p": {"x": "xdut.xcore.xarmp.rfloop0", "v": "v.xdut.xcore.xarmp.vrfloop0", "i": "i.xdut.xcore.xarmp.irfloop0"},
        "n": {"x": "xdut.xcore.xarmn.rfloop0", "v": "v.xdut.xcore.xarmn.vrfloop0", "i": "i.xdut.xcore.xarmn.irfloop0"},
    }


# Rf of arm p is written feedback first in the flat core, and keeps its orientation
@pytest.mark.parametrize(
    "case, top, rf_p, rf_n, inside, path",
    [
        ("rfloop_flat.spice", "core", "x2 rfloop0 outp vss sky130_fd_pr__res_high_po_5p73 l=5",
         "x5 outn rfloop1 vss sky130_fd_pr__res_high_po_5p73 l=5", "", "xdut.xcore"),
        ("rfloop_ip_flat.spice", "pinstack", "x0 rfloop0 outp vss sky130_fd_pr__res_high_po w=5.73 l=5",
         "x2 outn rfloop1 vss sky130_fd_pr__res_high_po w=5.73 l=5", "xcore_", "xdut"),
    ],
)
def test_break_in_a_flat_extraction(case, top, rf_p, rf_n, inside, path):
    text, probes = rfloop.break_loops((CASES / case).read_text(), top)
    lines = text.splitlines()
    assert rf_p in lines and rf_n in lines
    assert f"vrfloop0 rfloop0 {inside}xarmp_feedback dc 0 ac 0" in lines
    assert f"vrfloop1 rfloop1 {inside}xarmn_feedback dc 0 ac 0" in lines
    assert f"c0 {inside}xarmp_feedback vss 1.2e-15" in lines
    for arm, number in (("p", 0), ("n", 1)):
        assert probes[arm] == {"x": f"{path}.rfloop{number}", "v": f"v.{path}.vrfloop{number}",
                               "i": f"i.{path}.irfloop{number}"}


def test_flat_ip_is_not_a_core():
    with pytest.raises(MeasureError, match="no subcircuit core"):
        rfloop.break_loops((CASES / "rfloop_ip_flat.spice").read_text())
    with pytest.raises(MeasureError, match="no instance path"):
        rfloop.break_loops((CASES / "rfloop_ip_flat.spice").read_text(), "predriver")


def test_fixture_of_the_ip_leaves_the_top_level_to_the_netlist():
    text = rfloop.fixture_text("pinstack")
    assert ".subckt pinstack" not in text
    assert "xdut inp inn outp outn" in text


def test_control_turns_the_antiphase_arm_back():
    _, probes = rfloop.break_loops((CASES / "rfloop_schematic.spice").read_text())
    steps = rfloop.control(probes)
    dm = steps.index("wrdata rfloop_dm_v.txt vx_p ix_p vx_n ix_n")
    cm = steps.index("wrdata rfloop_cm_v.txt vx_p ix_p vx_n ix_n")
    assert "alter v.xdut.xcore.xarmn.vrfloop0 acphase=180" in steps[:dm]
    assert "let vx_n = -v(xdut.xcore.xarmn.rfloop0)" in steps[:dm]
    assert "alter v.xdut.xcore.xarmn.vrfloop0 acphase=0" in steps[dm:cm]
    assert "let vx_n = v(xdut.xcore.xarmn.rfloop0)" in steps[dm:cm]
    assert "alter v.xdut.xcore.xarmp.vrfloop0 acphase=180" not in steps


@pytest.mark.parametrize(
    "edit, message",
    [
        # Rf split in two parallel halves
        (lambda text: text.replace("X5 outn", "X5b outn xarmn_feedback vss sky130_fd_pr__res_high_po_5p73 l=10\nX5 outn"),
         "found 2"),
        # feedback net renamed by the extraction
        (lambda text: text.replace("xarmn_feedback", "net17"), "between outn and xarmn_feedback, found 0"),
        # another resistor on the feedback node
        (lambda text: text.replace("X7 vb1 g1n", "X7 vb1 xarmn_feedback"), "2 res_high_po touch xarmn_feedback"),
        # probe name already taken
        (lambda text: text.replace("C1 xarmn_feedback", "Vrfloop1 xarmn_feedback"), "already uses a probe name"),
        (lambda text: text.replace(".subckt core ", ".subckt core_top "), "no subcircuit core"),
        (lambda text: text.replace(".ends", ""), "has no '.ends'"),
    ],
)
def test_flat_netlist_that_does_not_match(edit, message):
    text = edit((CASES / "rfloop_flat.spice").read_text())
    with pytest.raises(MeasureError, match=message):
        rfloop.break_loops(text)


def test_arm_definition_placed_a_third_time():
    text = (CASES / "rfloop_schematic.spice").read_text().replace(
        "xarmn inn", "xspare inn outs g1s g2s g3s vb1 vg2 vg3 vss core_arm\nxarmn inn"
    )
    with pytest.raises(MeasureError, match="placed 3 times, but 2 of them are arms"):
        rfloop.break_loops(text)


def test_subcircuit_parameters_are_not_ports():
    lines = rfloop.logical_lines(".subckt bit nrep vbp trim params: units=1\nxa nrep vbp r\n.ends\n")
    assert rfloop.parse(lines) == {"bit": (["nrep", "vbp", "trim"], [1])}


def test_fixture_without_the_top_level_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches" / "fixture.spice").write_text("* no top level\n")
    (tmp_path / "circuits" / "pinstack.spice").write_text("xcore a b core\n")
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="does not include the top level"):
        rfloop.fixture_text()


def test_run_parameters_follow_the_fixture(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff_cold\n.include models.spice\n.temp -40\n.param vdd=3.465\n.param lbond=1n\n")
    assert deck.run_params(header) == [".param vdd=3.465", ".param lbond=1n"]
