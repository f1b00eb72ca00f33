#!/usr/bin/env python3
"""Write doc/crossings.rst from the runs that `make crossings` leaves in build/crossings."""

import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

from make_docs import block_views, exit_status, holds, limit_text, printed_figures, views_sentence

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "crossings"
CONFIG = ROOT / "benches" / "crossings.toml"
TARGET_MA = 40.0

# block figures, as (label, unit, bench, figure)
BLOCK_FIGURES = [
    ("Pre-driver gain into the core's input, 1 GHz", "dB", "block_predriver", "gain_db"),
    ("Stack gain, core input to load, 1 GHz", "dB", "block_core", "gain_db"),
    ("Stack upper band edge, core input to load", "GHz", "block_core", "f_high_ghz"),
    ("Swing share of M1 at compression, 1 GHz", "", "stress", "share_m1"),
    ("Swing share of M2 at compression, 1 GHz", "", "stress", "share_m2"),
    ("Swing share of M3 at compression, 1 GHz", "", "stress", "share_m3"),
    ("vg3 against VDD", "", "block_divider", "vg3_ratio"),
    ("vg2 against VDD", "", "block_divider", "vg2_ratio"),
    ("vcm against VDD", "", "block_divider", "vcm_ratio"),
    ("vg3 settling to 1 % after the ramp", "ns", "block_divider", "vg3_settle_ns"),
    ("vg2 settling to 1 % after the ramp", "ns", "block_divider", "vg2_settle_ns"),
    ("vcm settling to 1 % after the ramp", "ns", "block_divider", "vcm_settle_ns"),
    ("Replica bias loop phase margin", "deg", "loop", "pm_deg"),
    ("Output-stage current at code 8", "mA", "iq", "iq_untrimmed_ma"),
    ("Trim code chosen", "", "iq", "trim_code"),
    ("Output-stage current at the chosen code", "mA", "iq", "iq_trimmed_ma"),
]


def fail(message):
    print(f"make_crossings: {message}", file=sys.stderr)
    sys.exit(1)


def corners():
    found = tomllib.loads(CONFIG.read_text()).get("corner", [])
    if not found:
        fail(f"{CONFIG.relative_to(ROOT)} names no corners")
    return found


def rows():
    found = []
    for name in ("signoff/pinstack.limits.toml", "signoff/pinstack.toml", "benches/crossings.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return {row["name"]: row for row in found}


def row_values(corner):
    path = RUNS / corner / "spec" / "values.csv"
    if not path.exists():
        fail(f"{path.relative_to(ROOT)} is missing; run 'make crossings' first")
    with open(path, newline="") as stream:
        return {record["row"]: float(record["value"]) for record in csv.DictReader(stream)}


def bench_figures(corner, bench):
    """Every 'name = number' line that the bench's own deck, post or command printed."""
    folders = sorted((RUNS / corner / "spec" / bench).glob(f"{corner}*"))
    if not folders:
        return {}
    figures = {}
    for log in ("run.log", "command.log", "post.log"):
        figures.update(printed_figures(folders[0] / log))
    return figures


def number(value):
    return "" if value is None else f"{value:.4g}"


def run_name(names):
    stamps = [(RUNS / name / "spec" / "values.csv").stat().st_mtime for name in names]
    when = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc)
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip()
    if not version:
        fail("signoff --version printed nothing")
    return f"the `make crossings` run of {version} on benches/crossings.toml, finished {when:%Y-%m-%d %H:%M} UTC"


def views(names):
    """The blocks' views in the ac runs, which must agree over the crossings."""
    found = set()
    for name in names:
        cells = RUNS / name / "spec" / "ac" / name / "cells.spice"
        try:
            found.add(tuple(sorted(block_views(cells).items())))
        except ValueError as problem:
            fail(str(problem))
    if len(found) != 1:
        fail("the crossings ran on different views of the blocks")
    return views_sentence(dict(found.pop()))


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header] + body:
        lines.append("   * - " + record[0])
        lines += [f"     - {cell}" for cell in record[1:]]
    return "\n".join(lines)


def main():
    crossing = corners()
    names = [corner["name"] for corner in crossing]
    limits = rows()
    values = {name: row_values(name) for name in names}
    figures = {name: {} for name in names}
    for name in names:
        for bench in {bench for _, _, bench, _ in BLOCK_FIGURES}:
            figures[name][bench] = bench_figures(name, bench)
    statuses = {name: exit_status(RUNS / f"{name}.log", "crossings", fail) for name in names}

    corner_rows = []
    for corner in crossing:
        passives = corner.get("res", "typical")
        corner_rows.append([corner["name"], corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:g}", passives])

    misses = []
    result_rows = []
    for row_name, row in limits.items():
        # a row kept for named corners (and its own `at`) means nothing at a crossing
        if "corners" in row:
            continue
        found = [values[name].get(row_name) for name in names]
        if all(value is None for value in found):
            continue
        cells = []
        for name, value in zip(names, found):
            if value is None:
                cells.append("")
                continue
            mark = "" if holds(row, value) else " (miss)"
            cells.append(number(value) + mark)
            if not holds(row, value):
                misses.append((row_name, name, value, row))
        result_rows.append([row_name, limit_text(row)] + cells)

    block_rows = []
    for label, unit, bench, figure in BLOCK_FIGURES:
        cells = [number(figures[name][bench].get(figure)) for name in names]
        block_rows.append([label + (f" ({unit})" if unit else "")] + cells)

    trim_lines = []
    for name in names:
        current = figures[name]["iq"].get("iq_trimmed_ma")
        code = figures[name]["iq"].get("trim_code")
        if current is None or code is None:
            trim_lines.append(f"- {name}: the iq bench gave no figure, so the trim is not shown here.")
            continue
        error = 100 * abs(current - TARGET_MA) / TARGET_MA
        trim_lines.append(f"- {name}: code {code:.0f}, {current:.3f} mA, {error:.2f} % from 40 mA.")

    if misses:
        miss_lines = []
        for row_name, name, value, row in misses:
            kind = "stretch row, reported" if row.get("stretch") else "binding row"
            miss_lines.append(f"- {row_name} at {name}: {value:.4g} against {limit_text(row)} ({kind}).")
        miss_text = "\n".join(miss_lines)
        if any(row_name == "nf" for row_name, _, _, _ in misses):
            miss_text += (
                "\n\nThe noise figure misses are analysed in doc/failure_notes.rst, with a trial of more pre-driver current"
                " that was not kept. The ff crossing is kept as the stretch row nf_ff_hot, which ff_cold"
                " reproduces with its temperature and supply moved, and the others are listed in"
                " signoff/pending."
            )
    else:
        miss_text = "No row was missed at any crossing."

    failed = [name for name in names if statuses[name] != 0]
    status_text = (
        "Every corner's run finished with exit status 0."
        if not failed
        else "These runs finished with a non-zero exit status, so some figure is missing there: "
        + ", ".join(failed) + "."
    )

    text = f"""Crossings
=========

.. This file is written by doc/make_crossings.py from the runs of `make crossings`.
   Edit the generator, not this file.

The locked corners pair slow transistors with a low supply and fast ones with a
high supply. The crossings below are the other ends of the specification's
ranges, where process, temperature, supply and the passives pull against each
other. Each block's shortest bench, the core's own stress bench (the core
alone, driven through the pre-driver's output resistance) and the whole-driver
benches ac, sp, p1db, stress, iq, noise and loop were run once at each
crossing, outside CI, on the configuration in benches/crossings.toml. These figures come from {run_name(names)}.
{views(names)} Mismatch was not sampled. {status_text}

Corners
-------

{table(["Corner", "Process", "Temperature (C)", "Supply (V)", "Resistors and capacitors"], corner_rows)}

Rows at the crossings
---------------------

Each row is judged as in sign-off, and core_stress_vds holds the core alone to
the core configuration's stress row. The stress rows run at 3.465 V at every
corner. Rows kept for named corners only (power, the typical function row and
nf_ff_hot) are left out.

{table(["Row", "Limit"] + names, result_rows)}

Misses
------

{miss_text}

Block figures
-------------

The pre-driver drives the stack's low input impedance, so its voltage gain into
the core's input is small and falls where the stack's feedback takes hold, and
the stack's gain from that node rises there. Only their product, the ac row's
gain, is flat.

{table(["Figure"] + names, block_rows)}

Trim at the crossings
---------------------

The trim procedure of the README (step the code from 0 to 15, keep the code
whose output-stage current is nearest 40 mA) was run by the iq bench at each
crossing:

{chr(10).join(trim_lines)}
"""
    (ROOT / "doc" / "crossings.rst").write_text(text)
    print("make_crossings: wrote doc/crossings.rst")


if __name__ == "__main__":
    main()
