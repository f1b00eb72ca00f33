#!/usr/bin/env python3
"""pinstack model: fits the behavioural model from block simulations and compares it with the whole driver."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pinstack import deck as deck_text  # noqa: E402
from pinstack import fit, measure, model  # noqa: E402
from pinstack.deck import simulate  # noqa: E402
from pinstack.measure import MeasureError  # noqa: E402
from pinstack.post import complex_vector, read_wrdata, real_vector  # noqa: E402

SWEEP = "dec 20 1meg 20g"
TONES = (990e6, 1010e6)
COMMON_PERIOD = 100e-9
SETTLE = 100e-9
TONE_VOLTS = {"predriver": 0.02, "core": 0.05}
NOISE_REFERENCE_K = 290.0

# The block top keeps the pre-driver's outputs and the core's inputs apart, so each
# block can be driven and loaded on its own while the other blocks still bias it.
BLOCK_TOP = """
.subckt pinstack_block inp inn outp outn iref trim3 trim2 trim1 trim0 en vdd vss drivep driven corep coren
xpredriver inp inn drivep driven vcm vbn ent ensb vdd vss predriver
xdivider vg3 vg2 vcm vdd vss divider
xcore corep coren outp outn vg2 vg3 iref trim3 trim2 trim1 trim0 vbn en ent ensb vdd vss core
.ends pinstack_block
"""
BLOCK_PLACEMENT = "xdut inp inn outp outn iref trim3 trim2 trim1 trim0 en vdd 0 drivep driven corep coren pinstack_block"


# Deck text

def fixture_text(block):
    """The shared fixture with the whole top level, or with the block top in its place."""
    return deck_text.fixture_text(BLOCK_TOP, BLOCK_PLACEMENT) if block else deck_text.fixture_text()


def without_package(fixture):
    """The fixture with its pads and bond wires taken off, so a port can sit on the drains."""
    fixture, count = re.subn(r"(?m)^(cpad|lbond)[pn]\s.*$", "", fixture)
    if count != 4:
        raise MeasureError(f"the fixture has {count} pad and bond wire lines where 4 were expected")
    return fixture


def two_tone_sources(first, second, volts):
    """Two equal tones per generator, in antiphase between the sides."""
    return [
        f"vtonep1 tonep 0 dc 0 sin(0 {volts:.6g} {first:.9g})",
        f"vtonep2 sourcep tonep dc 0 sin(0 {volts:.6g} {second:.9g})",
        f"vtonen1 tonen 0 dc 0 sin(0 {-volts:.6g} {first:.9g})",
        f"vtonen2 sourcen tonen dc 0 sin(0 {-volts:.6g} {second:.9g})",
    ]


def port_lines(nodes, blocked=()):
    """sp ports on the given nodes, each through a 1 F block where the node carries DC."""
    lines = []
    for number, node in enumerate(nodes, start=1):
        if node in blocked:
            lines += [f"vport{number} portnode{number} 0 dc 0 ac 1 portnum {number} z0 50",
                      f"cportblock{number} portnode{number} {node} 1"]
        else:
            reference = "board" if node in ("outp", "outn") else "0"
            lines.append(f"vport{number} {node} {reference} dc 0 ac 1 portnum {number} z0 50")
    return lines


SP_VECTORS = " ".join(f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5))

TRIM_CODES = """
let code_index = 0
while code_index < 16
  let bit3 = floor(code_index/8)
  let bit2 = floor(code_index/4) - 2*floor(code_index/8)
  let bit1 = floor(code_index/2) - 2*floor(code_index/4)
  let bit0 = code_index - 2*floor(code_index/2)
  alter etrim3 gain = $&bit3
  alter etrim2 gain = $&bit2
  alter etrim1 gain = $&bit1
  alter etrim0 gain = $&bit0
  op
  let stage_current = i(vchokep) + i(vchoken)
  echo "code_current $&code_index $&stage_current"
  destroy
  let code_index = code_index + 1
end
alter etrim3 gain = $&trim_bit3
alter etrim2 gain = $&trim_bit2
alter etrim1 gain = $&trim_bit1
alter etrim0 gain = $&trim_bit0
"""


def deck(header, title, fixture, extra, control):
    return deck_text.command_deck(f"pinstack model: {title}", header, fixture, extra, control)


def predriver_sp(header):
    extra = port_lines(["inp", "inn", "drivep", "driven"], blocked=("drivep", "driven"))
    extra += ["vcorep corep 0 0", "vcoren coren 0 0", "rloadp loadp board 50", "rloadn loadn board 50"]
    control = [f"sp {SWEEP}", f"wrdata predriver_sp.txt {SP_VECTORS}"]
    return deck(header, "pre-driver S-parameters, its outputs on ports", fixture_text(True), extra, control)


def core_sp(header):
    extra = port_lines(["corep", "coren", "outp", "outn"])
    extra += ["rsourcep inp 0 50", "rsourcen inn 0 50"]
    control = [f"sp {SWEEP}", f"wrdata core_sp.txt {SP_VECTORS}"]
    return deck(header, "core S-parameters, on ports at its input and drains",
                without_package(fixture_text(True)), extra, control)


def predriver_noise(header):
    extra = ["vsourcep sourcep 0 dc 0 ac 1", "vsourcen sourcen 0 dc 0 ac 1 180",
             "rsourcep sourcep inp 50", "rsourcen sourcen inn 50",
             "vcorep corep 0 0", "vcoren coren 0 0", "rloadp loadp board 50", "rloadn loadn board 50"]
    control = ["noise v(drivep, driven) vsourcep lin 3 0.9g 1.1g 1", "setplot noise1",
               "wrdata predriver_noise.txt onoise_spectrum onoise_rsourcep onoise_rsourcen"]
    return deck(header, "pre-driver output noise, its outputs open", fixture_text(True), extra, control)


def core_noise(header, termination):
    resistance, capacitance = termination
    extra = ["vtermp termp 0 dc 0 ac 1", "vtermn termn 0 dc 0 ac 1 180",
             f"rtermp termp corep {resistance:.6g}", f"rtermn termn coren {resistance:.6g}",
             f"ctermp corep 0 {capacitance:.6g}", f"ctermn coren 0 {capacitance:.6g}",
             "rsourcep inp 0 50", "rsourcen inn 0 50", "rloadp loadp board 50", "rloadn loadn board 50"]
    control = ["noise v(loadp, loadn) vtermp lin 3 0.9g 1.1g 1", "setplot noise1",
               "wrdata core_noise.txt onoise_spectrum onoise_rtermp onoise_rtermn"]
    return deck(header, "core output noise, driven from the pre-driver's output impedance",
                fixture_text(True), extra, control)


def two_tone_control(name, vectors):
    stop = SETTLE + COMMON_PERIOD
    return [f"save {' '.join(vectors)}", f"tran 10p {stop:.6g} 0 10p",
            f"wrdata {name}.txt {' '.join(vectors)}"]


def predriver_two_tone(header):
    extra = two_tone_sources(*TONES, TONE_VOLTS["predriver"])
    extra += ["rsourcep sourcep inp 50", "rsourcen sourcen inn 50",
              "vsensep drivep shortp 0", "vsensen driven shortn 0", "cshortp shortp 0 1", "cshortn shortn 0 1",
              "vcorep corep 0 0", "vcoren coren 0 0", "rloadp loadp board 50", "rloadn loadn board 50"]
    control = two_tone_control("predriver_tone", ["inp", "inn", "vsensep#branch", "vsensen#branch"])
    return deck(header, "pre-driver two-tone current, its outputs shorted", fixture_text(True), extra, control)


def core_two_tone(header):
    extra = two_tone_sources(*TONES, TONE_VOLTS["core"])
    extra += ["rsourcep sourcep corep 50", "rsourcen sourcen coren 50",
              "rinp inp 0 50", "rinn inn 0 50", "rloadp loadp board 50", "rloadn loadn board 50"]
    control = TRIM_CODES.strip().splitlines()
    control += two_tone_control("core_tone", ["corep", "coren", "loadp", "loadn"])
    return deck(header, "core two-tone response and trim steps", fixture_text(True), extra, control)


def whole(header):
    load = (ROOT / "benches" / "load.spice").read_text()
    control = TRIM_CODES.strip().splitlines()
    control += [f"ac {SWEEP}", "let gain = (v(loadp) - v(loadn))/(v(inp) - v(inn))", "wrdata whole_ac.txt gain",
                "noise v(loadp, loadn) vsourcep lin 3 0.9g 1.1g 1", "setplot noise1",
                "wrdata whole_noise.txt onoise_spectrum onoise_rsourcep onoise_rsourcen"]
    return deck(header, "the whole driver, gain, noise and trim codes", fixture_text(False), [load], control)


# Runs

def code_currents(log, name):
    found = {int(float(code)): float(value)
             for code, value in re.findall(r"(?m)^code_current (\S+) (\S+)$", log)}
    if sorted(found) != list(range(16)):
        raise MeasureError(f"{name} printed the stage current at codes {sorted(found)}, expected 0 to 15")
    return found


def trim_code(log, name):
    found = re.findall(r"(?m)^trim_code = (\S+)$", log)
    if len(found) != 1:
        raise MeasureError(f"{name} printed trim_code {len(found)} times, expected once")
    return int(float(found[0]))


def read_sp(path):
    freq, vectors = read_wrdata(path, "frequency")
    s = np.empty((len(freq), 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            s[:, row, column] = complex_vector(vectors, f"s_{row + 1}_{column + 1}", path)
    return freq, s


def read_noise(path, sources):
    freq, vectors = read_wrdata(path, "frequency")
    total = real_vector(vectors, "onoise_spectrum", path)
    parts = [real_vector(vectors, name, path) for name in sources]
    return freq, total, parts


def read_tone(path, names):
    time, vectors = read_wrdata(path, "time")
    return time, [real_vector(vectors, name, path) for name in names]


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read '{text}' as a number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def fixture_load(header):
    """The load of the model from the fixture's own elements and the run's package parameters."""
    text = (ROOT / "benches" / "fixture.spice").read_text() + (ROOT / "benches" / "load.spice").read_text()
    params = {}
    for line in re.findall(r"(?mi)^\.param\s+(.*)$", text) + [line[7:] for line in deck_text.run_params(header)]:
        params.update((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))

    def value(pattern, label):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the fixture has {len(found)} {label}, expected one")
        word = found[0].strip("{}")
        return spice_number(params[word.lower()] if word.lower() in params else word)

    return model.Load(
        pad_f=value(r"^cpadp outp 0 (\S+)$", "pads on outp"),
        bond_h=value(r"^lbondp outp loadp (\S+)$", "bond wires on outp"),
        termination_ohm=value(r"^rloadp loadp board (\S+)$", "arms on loadp"),
        choke_h=value(r"^lchokep chokep chokep_l (\S+)$", "choke inductors"),
        choke_ohm=value(r"^rchokep chokep_l outp (\S+)$", "choke series resistors"),
        choke_parallel_ohm=value(r"^rchokeqp chokep outp (\S+)$", "choke parallel resistors"),
    )


def difference(first, second):
    return (first - second) / 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    load = fixture_load(header)

    # linear blocks
    logs = {}
    logs["predriver_sp"] = simulate(folder, "predriver_sp", predriver_sp(header))
    logs["core_sp"] = simulate(folder, "core_sp", core_sp(header))
    freq, s_pre = read_sp(folder / "predriver_sp.txt")
    predriver, predriver_error = fit.predriver_linear(freq, fit.half_circuit_y(freq, s_pre))
    freq, s_core = read_sp(folder / "core_sp.txt")
    core, core_error = fit.core_linear(freq, fit.without_choke(freq, fit.half_circuit_y(freq, s_core), load))

    # noise of each block
    logs["predriver_noise"] = simulate(folder, "predriver_noise", predriver_noise(header))
    logs["core_noise"] = simulate(folder, "core_noise",
                                  core_noise(header, (predriver.load_ohm, predriver.load_f)))
    freq, total, parts = read_noise(folder / "predriver_noise.txt", ["onoise_rsourcep", "onoise_rsourcen"])
    whole_power, source_power = fit.noise_at(freq, total, parts, 1e9)
    predriver.noise_ratio = (whole_power - source_power) / source_power
    freq, total, parts = read_noise(folder / "core_noise.txt", ["onoise_rtermp", "onoise_rtermn"])
    whole_power, termination_power = fit.noise_at(freq, total, parts, 1e9)
    # differential densities, a quarter of which each half circuit carries
    core.noise_v2_hz = (whole_power - termination_power) / 4
    predriver.source_v2_hz = source_power / 4

    # third-order terms and trim steps
    logs["predriver_tone"] = simulate(folder, "predriver_tone", predriver_two_tone(header))
    logs["core_tone"] = simulate(folder, "core_tone", core_two_tone(header))
    first, second = TONES
    frequencies = [first, second, 2 * first - second, 2 * second - first, first + second]
    stop = SETTLE + COMMON_PERIOD
    time, (pin_p, pin_n, sense_p, sense_n) = read_tone(
        folder / "predriver_tone.txt", ["inp", "inn", "vsensep#branch", "vsensen#branch"])
    pins = fit.tone_phasors(time, difference(pin_p, pin_n), frequencies, stop, COMMON_PERIOD)
    # the sense source carries the port's current out of it
    current = fit.tone_phasors(time, -difference(sense_p, sense_n), frequencies, stop, COMMON_PERIOD)
    predriver.cubic_a_v3 = fit.predriver_cubic(predriver, TONES, pins, current)

    block_currents = code_currents(logs["core_tone"], "core_tone")
    result = model.Model(predriver, core, load, fit.trim_steps(block_currents), temp_c)
    time, (drive_p, drive_n, load_p, load_n) = read_tone(folder / "core_tone.txt", ["corep", "coren", "loadp", "loadn"])
    drive = fit.tone_phasors(time, difference(drive_p, drive_n), frequencies, stop, COMMON_PERIOD)
    output = fit.tone_phasors(time, difference(load_p, load_n), frequencies, stop, COMMON_PERIOD)
    single = fit.tone_phasors(time, load_p, frequencies, stop, COMMON_PERIOD)
    core.square_a_v2, core.cubic_a_v3 = fit.core_nonlinear(result, TONES, drive[:2], single[4], output[2:4])

    # the whole driver on transistors
    logs["whole"] = simulate(folder, "whole", whole(header))
    codes = trim_code(logs["whole"], "whole"), trim_code(logs["core_tone"], "core_tone")
    if codes[0] != codes[1]:
        raise MeasureError(f"the whole driver trims to code {codes[0]} and the core block to {codes[1]}")
    freq, vectors = read_wrdata(folder / "whole_ac.txt", "frequency")
    simulated = measure.ac_figures(freq, complex_vector(vectors, "gain", folder / "whole_ac.txt"))
    freq, total, parts = read_noise(folder / "whole_noise.txt", ["onoise_rsourcep", "onoise_rsourcen"])
    simulated_nf = measure.noise_figure_db(freq, total, parts, temp_c, 1e9)

    gain = measure.db20(abs(result.gain([1e9])[0]))
    f_low, f_high = result.band()
    nf = result.noise_figure_db()
    figures = {
        "gain_db": gain,
        "transistor_gain_db": simulated["gain_db"],
        "gain_error_db": abs(gain - simulated["gain_db"]),
        "f_high_ghz": f_high / 1e9,
        "f_high_error_pct": abs(f_high / simulated["f_high_hz"] - 1) * 100,
        "f_low_mhz": f_low / 1e6,
        "f_low_error_pct": abs(f_low / simulated["f_low_hz"] - 1) * 100,
        "nf_db": nf,
        "nf_error_db": abs(nf - simulated_nf),
        "oip3_dbm": result.oip3_dbm(),
        "iq_error_pct": fit.trim_error_pct(result.trim, code_currents(logs["whole"], "whole")),
        "trim_code": codes[0],
        "fit_predriver_rms": predriver_error,
        "fit_core_rms": core_error,
    }
    result.to_json(folder / "model_fit.json", {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "figures": {name: float(value) for name, value in figures.items()}})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
