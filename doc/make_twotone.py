#!/usr/bin/env python3
"""Write doc/twotone.rst from the runs that `make twotone` leaves in build/twotone."""

import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "doc"))

from make_docs import block_views, exit_status, printed_figures, views_sentence  # noqa: E402
from pinstack.measure import MeasureError  # noqa: E402

RUNS = ROOT / "build" / "twotone"
TARGET = ROOT / "doc" / "twotone.rst"
LEVEL_FIELDS = ("pin_dbm", "pout_dbm", "im3_low_dbm", "im3_high_dbm", "oip3_dbm", "floor_dbm", "buried")
HEADER = [
    "Level", "Pin (dBm)", "Pout (dBm)", "IM3 low (dBm)", "IM3 high (dBm)", "OIP3 (dBm)",
    "Floor (dBm)", "Model IM3 low (dBm)", "Model IM3 high (dBm)", "Model OIP3 (dBm)", "Note",
]


def fail(message):
    print(f"make_twotone: {message}", file=sys.stderr)
    sys.exit(1)


def first_error(folder):
    """The first line of the post's or ngspice's log that names an error."""
    for log in ("post.log", "run.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if re.search(r"\berror\b", line, re.I):
                return line.strip()
    return "neither log names an error"


def bench_folder(runs, corner, bench):
    folders = sorted((runs / corner / "spec" / bench).glob(f"{corner}*"))
    return folders[0] if folders else None


def compression_dbm(runs, corner):
    """Input 1-dB compression from the p1db bench of the same call, or None if it gave none."""
    folder = bench_folder(runs, corner, "p1db")
    if folder is None:
        fail(f"no p1db run at {corner}; make twotone runs it beside the two-tone bench")
    return printed_figures(folder / "post.log").get("ip1db_dbm")


def read_run(runs, corner):
    """The twotone bench's figures at one corner, or the reason it gave none."""
    status = exit_status(runs / f"{corner}.log", "twotone", fail)
    record = {
        "corner": corner, "exit": status, "figures": {}, "levels": [], "stopped": None,
        "finished": None, "ip1db_dbm": compression_dbm(runs, corner),
    }
    folder = bench_folder(runs, corner, "twotone")
    if folder is None:
        record["stopped"] = "the twotone bench left no run folder"
        return record
    figures = printed_figures(folder / "run.log")
    figures.update(printed_figures(folder / "post.log"))
    record["figures"] = figures
    if "levels" not in figures:
        record["stopped"] = first_error(folder)
        return record

    try:
        record["views"] = block_views(folder / "cells.spice")
    except ValueError as problem:
        fail(str(problem))
    record["finished"] = (folder / "post.log").stat().st_mtime
    for number in range(1, int(figures["levels"]) + 1):
        level = {"number": number}
        for field in LEVEL_FIELDS:
            name = f"level{number}_{field}"
            if name not in figures:
                fail(f"{corner}: the post printed no {name}")
            level[field] = figures[name]
        level["im3_slope"] = figures.get(f"level{number}_im3_slope")
        record["levels"].append(level)
    return record


def model_file(runs, corner):
    found = sorted((runs / "model" / corner / "spec" / "model").glob("**/model_fit.json"))
    if not found:
        fail(
            f"no model_fit.json under the model bench's run at {corner}; "
            "the model bench must run at that corner before this table is written"
        )
    return found[0]


def load_model(path):
    try:
        from pinstack.model import Model
    except ImportError as problem:
        fail(f"cannot import the model ({problem})")
    try:
        return Model.from_json(path)
    except MeasureError as problem:
        fail(str(problem))


def number(value):
    return "" if value is None else f"{value:.2f}"


def level_rows(record, model):
    if record["stopped"]:
        return [["all"] + [""] * (len(HEADER) - 2) + [f"run stopped: {record['stopped']}"]]

    figures = record["figures"]
    f1, f2 = figures["tone_low_mhz"] * 1e6, figures["tone_high_mhz"] * 1e6
    rows = []
    for level in record["levels"]:
        try:
            predicted = model.two_tone(f1, f2, level["pin_dbm"])
        except MeasureError as problem:
            fail(f"{record['corner']}: the model gives no two-tone figures ({problem})")
        notes = []
        if level["buried"]:
            notes.append("buried (IM3 within 10 dB of the floor)")
        if level["im3_slope"] is not None:
            notes.append(f"IM3 slope {level['im3_slope']:.2f} dB/dB")
        rows.append(
            [
                str(level["number"]),
                number(level["pin_dbm"]),
                number(level["pout_dbm"]),
                number(level["im3_low_dbm"]),
                number(level["im3_high_dbm"]),
                number(level["oip3_dbm"]),
                number(level["floor_dbm"]),
                number(predicted["im3_low_dbm"]),
                number(predicted["im3_high_dbm"]),
                number(predicted["oip3_dbm"]),
                ", ".join(notes),
            ]
        )
    return rows


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header] + body:
        lines.append("   * - " + record[0])
        lines += [f"     - {cell}" if cell else "     -" for cell in record[1:]]
    return "\n".join(lines)


def run_name(records):
    stamps = [record["finished"] for record in records if record["finished"]]
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip()
    if not version:
        fail("signoff --version printed nothing")
    if not stamps:
        return f"the `make twotone` run of {version} on benches/twotone.toml, which gave no figures"
    when = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc)
    return f"the `make twotone` run of {version} on benches/twotone.toml, finished {when:%Y-%m-%d %H:%M} UTC"


def corner_section(record, model):
    corner = record["corner"]
    figures = record["figures"]
    lines = [corner, "-" * len(corner), ""]
    if record["stopped"]:
        lines.append(f"The two-tone run at {corner} gave no figures (exit status {record['exit']}).")
    else:
        drift = figures.get("bias_drift_pct")
        code = figures.get("trim_code")
        facts = []
        if code is not None:
            facts.append(f"The trim search chose code {code:.0f}")
        if drift is not None:
            facts.append(f"the output-stage current drifted {drift:.3g} % over the first 20 ns")
        if facts:
            lines.append(", and ".join(facts) + ".")
        ip1db = record["ip1db_dbm"]
        if ip1db is None:
            lines.append("The p1db bench gave no input 1-dB compression here.")
        elif record["levels"]:
            strongest = record["levels"][-1]["pin_dbm"] + 10 * math.log10(2)
            lines.append(
                f"The input 1-dB compression is {ip1db:.2f} dBm here, and the strongest level puts "
                f"the two tones together {ip1db - strongest:.1f} dB below it."
            )
        buried = [str(level["number"]) for level in record["levels"] if level["buried"]]
        if buried:
            named = f"Level {buried[0]} does" if len(buried) == 1 else f"Levels {', '.join(buried)} do"
            lines.append(f"{named} not clear the floor, so the IM3 and OIP3 there are not figures of the driver.")
        if "oip3_dbm" in figures:
            lines.append(f"At the gentlest level that clears the floor the OIP3 is {figures['oip3_dbm']:.2f} dBm.")
        if record["exit"]:
            lines.append(
                f"The call ended with exit status {record['exit']} although this bench gave its figures "
                f"(build/twotone/{corner}.log)."
            )
    lines += ["", table(HEADER, level_rows(record, model)), ""]
    return "\n".join(lines)


def render(records, models):
    sections = "\n".join(corner_section(record, models[record["corner"]]) for record in records)
    seen = {tuple(sorted(record["views"].items())) for record in records if "views" in record}
    if len(seen) != 1:
        fail("the two-tone runs simulated different views of the blocks, or none finished")
    views = views_sentence(dict(seen.pop()))
    return f"""Two-tone intermodulation
========================

.. This file is written by doc/make_twotone.py from the runs of `make twotone`.
   Edit the generator, not this file.

The whole driver is driven by two equal tones at 990 and 1010 MHz. {views} The
tones' common period is 100 ns, so every read covers whole cycles of both tones and of
the third-order products at 970 and 1030 MHz. One transient steps the tones up
5 dB every 200 ns and reads the last 100 ns of each level. The strongest level
is meant to put the two tones together about 5 dB below the input 1-dB
compression, which the p1db bench measures in the same call.
Pin and Pout are the power of one tone, and IM3 that of one product, as the
differential voltage at the input pins or the load in 100 ohm. OIP3 is
Pout + (Pout - IM3) / 2 with the larger of the two products.

The floor is what the same transient gives at the IM3 frequencies with the
upper tone switched off, level by level. A level whose larger product lies
within 10 dB of it is marked buried and kept in the table. The model columns
are the Python model's prediction at the measured input power, fitted at the
same corner from the blocks (the model bench of signoff/pinstack.toml, which
`make twotone` runs beside the two-tone bench).

The transient runs at a 5 ps step with reltol at 1e-5. We checked the numerics
once at tt by rerunning the two-tone transient with other settings. Halving the
step, tightening reltol to 1e-6, or going back to the compression bench's 20 ps
step and reltol of 1e-4 moved no IM3 product by more than 0.02 dB. Levels of
300 ns instead of 200 ns moved the first level's products by 0.13 dB and the
others' by less than 0.03 dB, so incomplete settling costs at most 0.1 dB of
OIP3.

These figures come from {run_name(records)}.

{sections}"""


def main(argv):
    corners = argv[1:]
    if not corners:
        fail("name the corners, e.g. doc/make_twotone.py tt ss_hot")
    records = [read_run(RUNS, corner) for corner in corners]
    models = {corner: load_model(model_file(RUNS, corner)) for corner in corners}
    TARGET.write_text(render(records, models))
    print(f"make_twotone: wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv)
