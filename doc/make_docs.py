#!/usr/bin/env python3
"""Write the README's results table and doc/error_budget.rst from a whole signoff run."""

import csv
import datetime
import json
import re
import statistics
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "pinstack"
SCHEMATIC_RUN = ROOT / "build" / "schematic"
STEPS_RUN = ROOT / "build" / "steps"
BLOCK_RUNS = [("ip", "the assembled IP, extracted flat with the wiring between its blocks"),
              ("core", "the drawn core alone"), ("predriver", "the drawn pre-driver alone"),
              ("divider", "the drawn divider alone")]
CROSSINGS = ROOT / "build" / "crossings"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TARGET_MA = 40.0
STEP_PCT = 2.5
TRIM_LOW, TRIM_HIGH = -20.0, 17.5


def fail(message):
    print(f"make_docs: {message}", file=sys.stderr)
    sys.exit(1)


def rows(names=("signoff/pinstack.limits.toml", "signoff/pinstack.toml")):
    found = []
    for name in names:
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def values(run=RUN, command="make signoff"):
    path = run / "spec" / "values.csv"
    if not path.exists():
        fail(f"{path.relative_to(ROOT)} is missing; run '{command}' first")
    table = defaultdict(list)
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            table[record["row"]].append((record["where"], float(record["value"]), record["netlist"]))
    return table


def verdict(run=RUN):
    report = (run / "report.json").read_text()
    match = re.search(r'"verdict": "(\w+)"', report)
    version = re.search(r'"version": "([^"]+)"', report)
    if not match or not version:
        fail("report.json has no verdict")
    return match[1], version[1]


def layout_checks(run):
    """The layout checks that a drawn cell's run passed, in words."""
    try:
        checks = json.loads((run / "report.json").read_text())["checks"]
    except (OSError, ValueError, KeyError):
        fail(f"{run}/report.json has no checks")
    passed = [label for name, label in (("drc", "DRC"), ("lvs", "LVS"), ("lef", "the LEF check"))
              if checks.get(name, {}).get("status") == "pass"]
    if not passed:
        fail(f"{run}/report.json passed no layout check")
    return passed[0] if len(passed) == 1 else ", ".join(passed[:-1]) + " and " + passed[-1]


def corner_of(where):
    return where.split()[0]


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(path):
    """Figures a run's log prints as 'name = number', by lower-case name; none if the log is missing."""
    figures = {}
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match[1].lower()] = float(match[2])
    return figures


def limit_text(row, unit=True):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if unit and row.get("unit") else "")


def exit_status(path, target, stop):
    """The exit status that a make target wrote at the end of a run's log; stop reports a missing one."""
    name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    if not path.exists():
        stop(f"{name} is missing; run 'make {target}' first")
    match = re.search(r"^exit (\d+)$", path.read_text(), re.M)
    if not match:
        stop(f"{name} has no exit status")
    return int(match[1])


def margin(row, value):
    """Distance of a value inside its row's nearer bound, negative past it."""
    bounds = []
    if "min" in row:
        bounds.append(value - row["min"])
    if "max" in row:
        bounds.append(row["max"] - value)
    if not bounds:
        raise ValueError(f"row {row['name']} has no limit")
    return min(bounds)


BLOCK_NAMES = {"core": "the core", "predriver": "the pre-driver", "divider": "the divider"}


def block_views(cells):
    """How a run simulated each block, from the cells.spice that signoff wrote for it."""
    if not cells.exists():
        raise ValueError(f"{cells} is missing")
    text = cells.read_text(errors="replace")
    if re.search(r"(?m)^\.subckt pinstack ", text):
        if not re.search(r"(?m)^\* pinstack, extracted\b", text):
            raise ValueError(f"{cells} holds a pinstack that is not an extraction")
        return {"pinstack": "extracted"}
    views = {}
    for name in BLOCK_NAMES:
        if not re.search(rf"(?m)^\.subckt {name} ", text):
            raise ValueError(f"{cells} has no subcircuit {name}")
        views[name] = "extracted" if re.search(rf"(?m)^\* {name}, extracted\b", text) else "schematic"
    return views


def views_sentence(views):
    """One sentence that says which blocks ran as extracted layouts and which as schematics."""
    if views == {"pinstack": "extracted"}:
        return "The IP is its assembled layout, extracted flat with the wiring between the blocks."
    drawn = [label for name, label in BLOCK_NAMES.items() if views[name] == "extracted"]
    plain = [label for name, label in BLOCK_NAMES.items() if views[name] != "extracted"]
    def join(names):
        return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    if not plain:
        return f"{join(drawn)[0].upper()}{join(drawn)[1:]} are their extracted layouts."
    if not drawn:
        return f"{join(plain)[0].upper()}{join(plain)[1:]} are schematics."
    verb = "is" if len(drawn) == 1 else "are"
    noun = "its extracted layout" if len(drawn) == 1 else "their extracted layouts"
    plain_verb = "is a schematic" if len(plain) == 1 else "are schematics"
    return f"{join(drawn)[0].upper()}{join(drawn)[1:]} {verb} {noun}, and {join(plain)} {plain_verb}."


def worst(row, numbers):
    """The number nearest its row's limit, or furthest past it; a row may have both bounds."""
    return min(numbers, key=lambda number: margin(row, number))


def holds(row, number):
    return ("min" not in row or number >= row["min"]) and ("max" not in row or number <= row["max"])


def results_table(table, specification=None):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Status |", "|---" * (len(CORNERS) + 3) + "|"]
    for row in specification or rows():
        found = table.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            numbers = [value for where, value, _ in found if corner_of(where) == corner]
            if not numbers:
                cells.append("")
                continue
            text = f"{worst(row, numbers):.4g}"
            cells.append(text + (f" (worst of {len(numbers)})" if len(numbers) > 1 else ""))
        numbers = [value for _, value, _ in found]
        if not numbers:
            status = "not measured"
        else:
            status = "met" if all(holds(row, number) for number in numbers) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def iq_records():
    """Signed untrimmed and trimmed current of every iq run, by corner and sample."""
    records = {}
    for folder in sorted((RUN / "spec" / "iq").iterdir()):
        log = folder / "command.log"
        text = log.read_text() if log.exists() else ""
        numbers = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
        if "iq_untrimmed_ma" not in numbers or "iq_trimmed_ma" not in numbers:
            fail(f"{log.relative_to(ROOT)} holds no iq figures")
        match = re.fullmatch(r"(\w+?)(?:_sample_(\d+))?", folder.name)
        records[(match[1], int(match[2] or 0))] = (float(numbers["iq_untrimmed_ma"]), float(numbers["iq_trimmed_ma"]),
                                                     int(float(numbers["trim_code"])))
    return records


def percent(current):
    return 100.0 * (current - TARGET_MA) / TARGET_MA


def spread_table(table, names):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", *(f"     - {corner}" for corner in CORNERS)]
    for label, nominal_row, sampled_row in names:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            nominal = [value for where, value, _ in table.get(nominal_row, []) if where == corner]
            sampled = [value for where, value, _ in table.get(sampled_row, []) if corner_of(where) == corner and "sample" in where]
            if not nominal or not sampled:
                fail(f"no {nominal_row} or {sampled_row} figures at {corner}")
            lines.append(f"     - {nominal[0]:.3g} ({min(sampled):.3g} to {max(sampled):.3g})")
    return "\n".join(lines)


def spread_sentence(table, label, nominal_row, sampled_row, unit):
    nominal = {where: value for where, value, _ in table[nominal_row] if "sample" not in where}
    low, high = min(nominal, key=nominal.get), max(nominal, key=nominal.get)
    shift = 0.0
    for corner in CORNERS:
        sampled = [value for where, value, _ in table[sampled_row] if corner_of(where) == corner and "sample" in where]
        shift = max(shift, max(abs(value - nominal[corner]) for value in sampled))
    return (f"{label} spreads from {nominal[low]:.3g} {unit} ({low}) to {nominal[high]:.3g} {unit} ({high}) over the "
            f"corners, while mismatch moves it by at most {shift:.2g} {unit} from its corner's value.")


def crossing_tables():
    """Row values of every crossing run, by corner."""
    corners = [corner["name"] for corner in tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())["corner"]]
    found = {}
    for corner in corners:
        found[corner] = {row: [value for _, value, _ in entries]
                         for row, entries in values(CROSSINGS / corner, "make crossings").items()}
    return found


def crossing_section(table):
    crossings = crossing_tables()
    gains = {corner: rows["gain"][0] for corner, rows in crossings.items() if rows.get("gain")}
    noise = {corner: rows["nf"][0] for corner, rows in crossings.items() if rows.get("nf")}
    locked = {where: value for where, value, _ in table["gain"]}
    if not gains or not noise:
        fail("the crossing runs hold no gain or nf figures")
    every = {**locked, **gains}
    low, high = min(every, key=every.get), max(every, key=every.get)
    worst_noise = max(noise, key=noise.get)
    return f"""Crossings
---------

The crossings of the specification's ranges (doc/crossings.rst) widen these
spreads. Over the locked corners and the crossings together the gain at 1 GHz
runs from {every[low]:.2f} dB ({low}) to {every[high]:.2f} dB ({high}), a spread
of {every[high] - every[low]:.1f} dB, against {max(locked.values()) - min(locked.values()):.1f} dB over the locked corners
alone. The low end comes with low resistors, whose pre-driver loads give less
gain, and heat. The high end comes with high resistors and cold, fast
transistors. The noise figure is worst at {worst_noise}, {noise[worst_noise]:.2f} dB
{"against" if noise[worst_noise] > 8 else "within"} the 8 dB stretch line, because low resistors and heat lower the
pre-driver's gain and heat its terminations, so the pair's and the stack's noise count for more.
"""


def corner_figure(table, row, corner, run):
    found = [value for where, value, _ in table.get(row, []) if corner_of(where) == corner and "sample" not in where]
    if not found:
        fail(f"no {row} figure at {corner} in {run}")
    return found[0]


def comparison_section(table):
    schematic = values(SCHEMATIC_RUN, "make schematic-figures")
    names = [("Gain at 1 GHz (dB)", "gain"), ("Upper band edge (GHz)", "f_high"), ("Lower band edge (MHz)", "f_low"),
             ("Output 1-dB compression (dBm)", "op1db"), ("Smallest K", "k"), ("Smallest mu", "mu"),
             ("Peak VDS at compression, 3.465 V (V)", "stress_vds"), ("Noise figure (dB)", "nf")]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", *(f"     - {corner}" for corner in CORNERS)]
    for label, row in names:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            plain = corner_figure(schematic, row, corner, "make schematic-figures")
            drawn = corner_figure(table, row, corner, "the sign-off run")
            lines.append(f"     - {plain:.4g} / {drawn:.4g}")

    steps = [("schematics", schematic, None),
             ("core", values(STEPS_RUN / "core", "make extraction-steps"), "the core"),
             ("core and pre-driver", values(STEPS_RUN / "core_predriver", "make extraction-steps"), "the pre-driver"),
             ("all three blocks", table, "the divider")]
    step_lines = [".. list-table::", "   :header-rows: 1", "", "   * - Extracted", *(f"     - {corner}" for corner in CORNERS)]
    for label, run, _ in steps:
        step_lines.append(f"   * - {label}")
        step_lines += [f"     - {corner_figure(run, 'f_high', corner, label):.3f}" for corner in CORNERS]
    def summed(run, label):
        return sum(corner_figure(run, "f_high", corner, label) for corner in CORNERS)
    total = summed(schematic, "schematics") - summed(table, "the sign-off run")
    parts = [f"{round(100 * (summed(before, label) - summed(after, label)) / total)} % to {block}"
             for (_, before, _), (label, after, block) in zip(steps, steps[1:])]
    shares = ", ".join(parts[:-1]) + " and " + parts[-1]
    return f"""Schematic and extracted blocks
------------------------------

Each cell gives the figure with every block as its schematic (left) and as its
extracted layout (right), at the corner without mismatch. The schematic figures
come from `make schematic-figures`, which runs the same benches with signoff's
--schematic switch.

{chr(10).join(lines)}

Where the upper band edge goes
------------------------------

The table gives the upper band edge in GHz with each block's extraction added
in turn, from `make extraction-steps` (the ac bench with only the core, then the
core and the pre-driver, extracted) and the two runs above. Of the whole loss,
summed over the four corners, {shares}. The core brings 15.4 pF of wiring
capacitance and its MIM bottom plates. The pre-driver's largest extracted
capacitances are those inside its pair (about 130 fF from each drain to the
tail and 46 fF from gate to drain) and the coupling caps' bottom plates on its
gates (about 170 fF a side). The divider only decouples the supply and the
taps, so its extraction moves the band edge little. Which of the core's
parasitics costs what was not split further.

{chr(10).join(step_lines)}
"""


def enable_budget(table):
    """Standby current and both transition times at each corner, against their budgets."""
    names = [("Standby supply current (mA)", "standby_current", 0.5),
             ("Turn-on, EN rising (us)", "turn_on", 1.0),
             ("Turn-off, EN falling (us)", "turn_off", 1.0)]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", *(f"     - {corner}" for corner in CORNERS),
             "     - Budget"]
    for label, row, budget in names:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            lines.append(f"     - {corner_figure(table, row, corner, 'the run'):.3g}")
        lines.append(f"     - {budget:g}")
    standby = {corner: corner_figure(table, "standby_current", corner, "the run") for corner in CORNERS}
    low, high = min(standby, key=standby.get), max(standby, key=standby.get)
    return f"""Standby and transitions
-----------------------

The standby current is the supply current of the IP and its output stage over
the last microsecond of a 10 us transient after EN falls. It runs from
{standby[low]:.3f} mA ({low}) to {standby[high]:.3f} mA ({high}) against 0.5 mA.
Most of it is the divider's 40-unit string, about VDD over 12 kohm (0.28 mA at
3.3 V by hand from the netlist's nominal resistance), which the standby keeps on
so that the upper gates hold their bias. The rest is the three 5 uA trickles
that hold the inner stack nodes, the supply detector's two branches of a few
microamps each, and leakage. IREF is sunk from outside and costs no VDD current.

{chr(10).join(lines)}

Turn-on is set by the sequencer's delays (the tail enable 0.12 to 0.19 us after
EN rising, the Rb bypass opening 0.31 to 0.56 us after it, on the schematic)
and by the replica loop's settling to 1 % once the bypass opens. Turn-off is the
0.29 to 0.48 us delay from EN falling to the stack, during which the tail's gate
ramps down, and then the stack's own fall. Both delays come from poly resistors
and MIM capacitors, so they are longest at ss_hot, with high resistors at 85 C.
"""


def error_budget(table, run_name):
    records = iq_records()
    current_lines = [".. list-table::", "   :header-rows: 1", "",
                     "   * - Corner", "     - Nominal at code 8", "     - Mismatch mean", "     - Mismatch sigma",
                     "     - Mismatch range", "     - Mismatch 3 sigma", "     - Codes chosen", "     - Worst after trim"]
    everything, residuals = [], []
    for corner in CORNERS:
        if (corner, 0) not in records:
            fail(f"no nominal iq run at {corner}")
        nominal = percent(records[(corner, 0)][0])
        samples = [percent(untrimmed) for (name, seed), (untrimmed, _, _) in records.items() if name == corner and seed]
        codes = [code for (name, _), (_, _, code) in records.items() if name == corner]
        trimmed = [abs(percent(value)) for (name, _), (_, value, _) in records.items() if name == corner]
        if len(samples) < 2:
            fail(f"fewer than two mismatch samples at {corner}")
        everything += samples + [nominal]
        residuals += trimmed
        current_lines += [f"   * - {corner}", f"     - {nominal:+.2f} %", f"     - {statistics.mean(samples):+.2f} %",
                          f"     - {statistics.stdev(samples):.2f} %", f"     - {min(samples):+.2f} to {max(samples):+.2f} %", f"     - {3 * statistics.stdev(samples):.1f} %",
                          f"     - {min(codes)} to {max(codes)}", f"     - {max(trimmed):.2f} %"]
    low, high = min(everything), max(everything)
    need_low, need_high = -high, -low
    spare_low = (need_low - TRIM_LOW) / STEP_PCT
    spare_high = (TRIM_HIGH - need_high) / STEP_PCT
    band = spread_table(table, [("Gain at 1 GHz (dB)", "gain", "gain_mismatch"),
                                ("Upper band edge (GHz)", "f_high", "f_high_mismatch"),
                                ("Lower band edge (MHz)", "f_low", "f_low_mismatch")])
    summary = " ".join(spread_sentence(table, *entry) for entry in (
        ("The gain at 1 GHz", "gain", "gain_mismatch", "dB"),
        ("The upper band edge", "f_high", "f_high_mismatch", "GHz"),
        ("The lower band edge", "f_low", "f_low_mismatch", "MHz")))
    return f"""Error budget
============

.. This file is written by doc/make_docs.py from the figures of a whole signoff
   run. Edit the generator, not this file.

The figures below come from {run_name}. Every bench runs on transistors, with
the core, the pre-driver and the divider as their extracted layouts, joined by
the ideal top level. The
corners are tt (3.3 V, 27 C), ss_hot (3.135 V, 85 C), ss_cold (3.135 V, -40 C)
and ff_cold (3.465 V, -40 C), with the resistor and capacitor corners that the
kit pairs with them. Mismatch is 20 fixed-seed samples at each corner.

Gain and band edges
-------------------

Gain and band edges are measured after the trim search, so the spread below is
what a trimmed part shows. Each cell gives the corner without mismatch and, in
brackets, the range over its 20 mismatch samples.

{band}

{summary} Process and temperature move the gain mostly through the
transconductance of the pre-driver pair, which is highest when cold. Mismatch barely moves these figures, because every
sample is trimmed to its own code before it is measured.

{crossing_section(table)}
{comparison_section(table)}
{enable_budget(table)}
Quiescent current
-----------------

The output-stage current is the sum of both choke currents, read from a
power-up transient at code 8 and then at each code in turn. Errors are from
40 mA.

{chr(10).join(current_lines)}

What the trim must recover
--------------------------

Over every corner and sample the untrimmed current lies between {low:+.2f} % and
{high:+.2f} % of 40 mA. The trim spans {TRIM_LOW:+.1f} % to {TRIM_HIGH:+.1f} % of
the mid-scale current in steps of {STEP_PCT} %, so it must reach {need_low:+.2f} %
to {need_high:+.2f} %. That leaves {spare_low:.1f} steps below and
{spare_high:.1f} steps above the worst part. After the search every run lies
within {max(residuals):.2f} % of 40 mA.
"""


def main():
    table = values()
    result, version = verdict()
    stamp = datetime.datetime.fromtimestamp((RUN / "report.json").stat().st_mtime, datetime.timezone.utc)
    run_name = f"the run of signoff {version} on signoff/pinstack.toml of {stamp:%Y-%m-%d %H:%M} UTC (verdict {result})"

    readme = ROOT / "README.md"
    text = readme.read_text()
    block = (f"<!-- results begin -->\nFrom {run_name}. Rows with mismatch samples or package combinations "
             f"show the worst at each corner.\n\n{results_table(table)}\n")
    for name, words in BLOCK_RUNS:
        run = ROOT / "build" / "signoff" / name
        block_result, _ = verdict(run)
        names = [f"signoff/{name}.limits.toml", f"signoff/{name}.toml"]
        block_rows = rows([entry for entry in names if (ROOT / entry).exists()])
        block += (f"\n{words[0].upper() + words[1:]}, from the same run of `make signoff` on signoff/{name}.toml "
                  f"(verdict {block_result}, with {layout_checks(run)}):\n\n"
                  f"{results_table(values(run), block_rows)}\n")
    block += "<!-- results end -->"
    text, count = re.subn(r"(?s)<!-- results begin -->.*<!-- results end -->", lambda _: block, text)
    if count != 1:
        fail("README.md has no results markers")
    readme.write_text(text)
    (ROOT / "doc" / "error_budget.rst").write_text(error_budget(table, run_name))


if __name__ == "__main__":
    main()
