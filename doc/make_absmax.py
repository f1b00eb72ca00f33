#!/usr/bin/env python3
"""Write build/absmax/absmax.json from the runs that `make absmax` leaves in build/absmax."""

import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from make_docs import block_views

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "absmax"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
VDD = 3.465

# JSON key of each drive frequency, and the label the post mode puts in its figure names
FREQUENCIES = {"1e9": "1ghz", "5e7": "50mhz"}

FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)$")
REACHES_LINE = re.compile(r"^absmax: (\w+) reaches ([0-9.]+) V on (\w+) (vds|vgs|vdg) at step \d+ of \d+$")
PEAK_LINE = re.compile(r"^absmax: (\w+) largest peak ([0-9.]+) V on (\w+) (vds|vgs|vdg) at step \d+ of \d+$")


def fail(message):
    print(f"make_absmax: {message}", file=sys.stderr)
    sys.exit(1)


def relative(path):
    return path.relative_to(ROOT)


def run_folder(corner):
    log = RUNS / f"{corner}.log"
    if not log.exists():
        fail(f"{relative(log)} is missing; run 'make absmax' first")
    status = re.search(r"^exit (\d+)$", log.read_text(errors="replace"), re.M)
    if not status:
        fail(f"{relative(log)} has no exit status")
    if status[1] != "0":
        fail(f"the {corner} run finished with exit status {status[1]}; see {relative(log)}")

    folder = RUNS / corner / "spec" / "absmax" / f"{corner}_vdd_{VDD:g}"
    cells = folder / "cells.spice"
    if not cells.exists():
        fail(f"{relative(cells)} is missing")
    # the datasheet's level holds only for the drawn blocks
    try:
        views = block_views(cells)
    except ValueError as problem:
        fail(str(problem))
    plain = [name for name, view in views.items() if view != "extracted"]
    if plain:
        fail(f"the {corner} run simulated {', '.join(plain)} as schematics ({relative(cells)})")
    return folder


def read_post(folder):
    path = folder / "post.log"
    if not path.exists():
        fail(f"{relative(path)} is missing")
    figures, reaches, peaks = {}, {}, {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if line.startswith("error:"):
            fail(f"{relative(path)}: {line}")
        if match := FIGURE_LINE.match(line):
            figures[match[1]] = float(match[2])
        elif match := REACHES_LINE.match(line):
            reaches[match[1]] = (float(match[2]), match[3], match[4])
        elif match := PEAK_LINE.match(line):
            peaks[match[1]] = (float(match[2]), match[3], match[4])
    return path, figures, reaches, peaks


def corner_entry(path, figures, reaches, peaks, label):
    def figure(name):
        if name not in figures:
            fail(f"{relative(path)} has no figure {name}")
        return figures[name]

    if label not in peaks:
        fail(f"{relative(path)} does not name the largest peak at {label}")
    reached = figure(f"reached_{label}")
    if reached not in (0.0, 1.0):
        fail(f"{relative(path)}: reached_{label} is {reached:g}, not 0 or 1")
    entry = {
        "ip1db_dbm": figure(f"ip1db_{label}_dbm"),
        "top_dbm": round(figure(f"ip1db_{label}_dbm") + figure(f"past_{label}_db"), 6),
        "peak_v": figure(f"peak_{label}_v"),
        "peak_level_dbm": figure(f"peak_level_{label}_dbm"),
        "reached": reached == 1.0,
    }

    if entry["reached"]:
        if label not in reaches:
            fail(f"{relative(path)} gives a level at {label} but names no device")
        limit, device, quantity = reaches[label]
        if limit != 1.8:
            fail(f"{relative(path)}: the level at {label} is for {limit:g} V, not 1.8 V")
        entry.update(level_dbm=figure(f"level_{label}_dbm"), margin_db=figure(f"margin_{label}_db"))
    else:
        if label in reaches or f"level_{label}_dbm" in figures:
            fail(f"{relative(path)} gives a level at {label} although reached_{label} is 0")
        # no level was found, so the device is the one closest to the limit
        _, device, quantity = peaks[label]
        entry.update(level_dbm=None, margin_db=None)
    entry.update(device=device, quantity=quantity)
    return entry


def worst(entries):
    """The lowest level over the corners, or the lowest sweep top when no corner reached the limit."""
    reached = {corner: entry for corner, entry in entries.items() if entry["reached"]}
    if not reached:
        corner = min(entries, key=lambda name: entries[name]["top_dbm"])
        return {"corner": None, "level_dbm": None, "reached": False, "above_dbm": entries[corner]["top_dbm"]}

    corner = min(reached, key=lambda name: reached[name]["level_dbm"])
    lowest = reached[corner]["level_dbm"]
    # A corner that stayed below the limit has its level above its sweep's top only.
    for name, entry in entries.items():
        if not entry["reached"] and entry["top_dbm"] < lowest:
            fail(
                f"{name} stays below 1.8 V up to {entry['top_dbm']:.2f} dBm, under the lowest level found "
                f"({lowest:.2f} dBm at {corner}), so the worst corner is undecided; extend the sweep"
            )
    return {"corner": corner, "level_dbm": lowest, "reached": True}


def swept_configuration(path=ROOT / "benches" / "absmax.toml"):
    """The sign-off configuration that the sweep's own configuration includes."""
    try:
        include = tomllib.loads(Path(path).read_text()).get("include")
    except (OSError, tomllib.TOMLDecodeError) as problem:
        fail(f"cannot read {path}: {problem}")
    if not isinstance(include, str):
        fail(f"{path} includes no single configuration")
    return include


def signoff_version():
    result = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    words = result.stdout.split()
    if result.returncode != 0 or len(words) != 2 or words[0] != "signoff":
        fail(f"'signoff --version' printed '{result.stdout.strip()}'")
    return words[1]


def main():
    corners = {}
    stamps = []
    for corner in CORNERS:
        path, figures, reaches, peaks = read_post(run_folder(corner))
        stamps.append(path.stat().st_mtime)
        corners[corner] = {
            key: corner_entry(path, figures, reaches, peaks, label) for key, label in FREQUENCIES.items()
        }

    finished = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc)
    record = {
        "run": f"{finished:%Y-%m-%dT%H:%M:%SZ}",
        "signoff": signoff_version(),
        "config": swept_configuration(),
        "vdd": VDD,
        "corners": corners,
        "worst": {key: worst({corner: corners[corner][key] for corner in CORNERS}) for key in FREQUENCIES},
    }
    target = RUNS / "absmax.json"
    target.write_text(json.dumps(record, indent=2) + "\n")
    print(f"make_absmax: wrote {relative(target)}")
    for key, found in record["worst"].items():
        if found["reached"]:
            print(f"make_absmax: {key} Hz, lowest level {found['level_dbm']:.2f} dBm at {found['corner']}")
        else:
            print(f"make_absmax: {key} Hz, 1.8 V not reached at any corner up to {found['above_dbm']:.2f} dBm")


if __name__ == "__main__":
    main()
