#!/usr/bin/env python3
"""Write doc/datasheet.rst and its plots from the last whole signoff run."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import shlex
import statistics
import sys
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

from make_docs import limit_text, margin as docs_margin  # noqa: E402
import iq as iq_bench  # noqa: E402
from pinstack import measure  # noqa: E402
from pinstack.measure import MeasureError  # noqa: E402
from pinstack.post import UsageError, build_parser, complex_vector, node_voltage, read_devices  # noqa: E402
from pinstack.post import read_sweep, read_wrdata  # noqa: E402

RUN = ROOT / "build" / "signoff" / "pinstack"
CORE_RUN = ROOT / "build" / "signoff" / "core"
IP_RUN = ROOT / "build" / "signoff" / "ip"
ABSMAX = ROOT / "build" / "absmax" / "absmax.json"
ENABLE_CYCLE = ROOT / "build" / "enable" / "tt" / "spec" / "enable_cycle" / "tt" / "enable_cycle.txt"
CONFIG = "signoff/pinstack.toml"
CORE_CONFIG = "signoff/core.toml"
IP_CONFIG = "signoff/ip.toml"
IP_CELL = "pinstack"
IP_SOURCE = "assembled IP extracted flat"
BLOCKS = [("C", "predriver", "pre-driver alone"), ("D", "divider", "divider alone")]
DOC = ROOT / "doc"
PIN_MAP = "pinstack_layout.png"
TYPICAL = "tt"
GAP_KINDS = ("model", "absmax", "enable")
ABSMAX_FREQUENCIES = (("1e9", "1 GHz"), ("5e7", "50 MHz"))
STACK = ("m1p", "m2p", "m3p")
FIGURE_SIZE = (6.4, 4.0)
DPI = 100

Entry = namedtuple("Entry", "where value unit netlist")

LABELS = {
    "gain": "Differential voltage gain at 1 GHz",
    "f_high": "Upper 3-dB frequency",
    "f_low": "Lower 3-dB frequency",
    "op1db": "Output 1-dB compression at 1 GHz",
    "k": "Smallest K, 1 MHz to 20 GHz",
    "mu": "Smallest mu, 1 MHz to 20 GHz",
    "bias_loop": "Phase margin of the replica bias loop",
    "stress_vds": "Peak VDS of any 1.8 V device at compression",
    "stress_vgs": "Peak VGS of any 1.8 V device at compression",
    "stress_vdg": "Peak VDG of any 1.8 V device at compression",
    "stress_vbs": "Peak VBS of any 1.8 V device at compression",
    "iq_trimmed": "Output-stage current error after trim",
    "iq_trimmed_mismatch": "Output-stage current error after trim",
    "iq_untrimmed": "Output-stage current error at code 8",
    "power": "Supply power, idle or at compression",
    "function_typical": "Gain of a 1 GHz tone, transient",
    "function": "Gain of a 1 GHz tone, transient",
    "model_gain": "Model against transistors, gain at 1 GHz",
    "oip3": "Output third-order intercept at 1 GHz",
    "nf": "Noise figure at 1 GHz",
    "nf_ff_hot": "Noise figure at 1 GHz",
    "powerup_vds": "Peak VDS of any 1.8 V device at power-up",
    "powerup_vgs": "Peak VGS of any 1.8 V device at power-up",
    "powerup_vdg": "Peak VDG of any 1.8 V device at power-up",
    "powerup_vbs": "Peak VBS of any 1.8 V device at power-up",
    "p1db_trimmed": "Current error at the compression bench's code",
    "p1db_start": "Bias drift over the first 20 ns of the compression bench",
    "stress_trimmed": "Current error at the stress bench's code",
    "gain_mismatch": "Differential voltage gain at 1 GHz",
    "f_high_mismatch": "Upper 3-dB frequency",
    "f_low_mismatch": "Lower 3-dB frequency",
    "k_package": "Smallest K, 1 MHz to 20 GHz",
    "mu_package": "Smallest mu, 1 MHz to 20 GHz",
    "rf_loop": "Phase margin of each arm's Rf-Cfb loop",
    "rf_loop_package": "Phase margin of each arm's Rf-Cfb loop",
    "ip_gain": "Gain of a 1 GHz tone, transient",
    "ip_stress_vds": "Peak VDS of any 1.8 V device at compression",
    "ip_stress_vgs": "Peak VGS of any 1.8 V device at compression",
    "ip_stress_vdg": "Peak VDG of any 1.8 V device at compression",
    "ip_mu_package": "Smallest mu, 1 MHz to 20 GHz",
    "ip_rf_loop": "Phase margin of each arm's Rf-Cfb loop",
    "standby_current": "Supply current in standby (EN low)",
    "turn_on": "Turn-on time from EN rising",
    "turn_off": "Turn-off time from EN falling",
    "standby_vds": "Peak VDS of any 1.8 V device in standby",
    "standby_vgs": "Peak VGS of any 1.8 V device in standby",
    "standby_vdg": "Peak VDG of any 1.8 V device in standby",
    "standby_vbs": "Peak VBS of any 1.8 V device in standby",
    "enable_vds": "Peak VDS of any 1.8 V device through an EN cycle, input idle",
    "enable_vgs": "Peak VGS of any 1.8 V device through an EN cycle, input idle",
    "enable_vdg": "Peak VDG of any 1.8 V device through an EN cycle, input idle",
    "enable_vbs": "Peak VBS of any 1.8 V device through an EN cycle, input idle",
    "enable_rf_vds": "Peak VDS of any 1.8 V device through an EN cycle at compression",
    "enable_rf_vgs": "Peak VGS of any 1.8 V device through an EN cycle at compression",
    "enable_rf_vdg": "Peak VDG of any 1.8 V device through an EN cycle at compression",
    "enable_rf_vbs": "Peak VBS of any 1.8 V device through an EN cycle at compression",
    "powerup_standby_vds": "Peak VDS of any 1.8 V device at power-up with EN low",
    "powerup_standby_vgs": "Peak VGS of any 1.8 V device at power-up with EN low",
    "powerup_standby_vdg": "Peak VDG of any 1.8 V device at power-up with EN low",
    "powerup_standby_vbs": "Peak VBS of any 1.8 V device at power-up with EN low",
    "ip_standby_current": "Supply current in standby (EN low)",
    "ip_turn_on": "Turn-on time from EN rising",
    "ip_turn_off": "Turn-off time from EN falling",
    "ip_enable_vds": "Peak VDS of any 1.8 V device through an EN cycle, input idle",
    "ip_enable_vgs": "Peak VGS of any 1.8 V device through an EN cycle, input idle",
    "ip_enable_vdg": "Peak VDG of any 1.8 V device through an EN cycle, input idle",
    "ip_enable_rf_vds": "Peak VDS of any 1.8 V device through an EN cycle at compression",
    "ip_enable_rf_vgs": "Peak VGS of any 1.8 V device through an EN cycle at compression",
    "ip_enable_rf_vdg": "Peak VDG of any 1.8 V device through an EN cycle at compression",
}
ENABLE_ROWS = (("turn_on", "ip_turn_on", "Turn-on, EN rising to the trimmed current (1 %) and the final gain (0.5 dB)"),
               ("turn_off", "ip_turn_off", "Turn-off, EN falling to within 10 % of the standby current"),
               ("standby_current", "ip_standby_current", "Supply current with EN low"))
ENABLE_EDGES = (200e-9, 1.6e-6)

PARAMETERS = {"lbond": ("bond wire", "nH", 1e-9), "cpad": ("pad", "fF", 1e-15)}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class DatasheetError(Exception):
    pass


class Gaps:
    """Inputs that may be absent while developing, each written as a 'not run' line."""

    def __init__(self, allowed=()):
        unknown = set(allowed) - set(GAP_KINDS)
        if unknown:
            raise DatasheetError(f"--allow-missing knows {', '.join(GAP_KINDS)}, not {', '.join(sorted(unknown))}")
        self.allowed = set(allowed)
        self.found = []

    def missing(self, kind, message):
        if kind not in self.allowed:
            raise DatasheetError(message)
        self.found.append((kind, message))


def relative(path):
    path = Path(path)
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# Configuration and run

def read_config(name, root=ROOT):
    """A signoff configuration with its included files merged in."""
    path = root / name
    try:
        data = tomllib.loads(path.read_text())
    except OSError as problem:
        raise DatasheetError(f"cannot read {name}: {problem.strerror}") from None
    except tomllib.TOMLDecodeError as problem:
        raise DatasheetError(f"{name}: {problem}") from None
    merged = {"kind": data.get("kind"), "library": data.get("library", {}), "spec": [], "corner": [],
              "cell": [], "bench": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = read_config(name, root)
        merged["kind"] = merged["kind"] or included["kind"]
        merged["library"] = {**included["library"], **merged["library"]}
        for key in ("spec", "corner", "cell", "bench"):
            merged[key] += included[key]
    for key in ("spec", "corner", "cell", "bench"):
        merged[key] += data.get(key, [])
    return merged


def read_report(run):
    path = Path(run) / "report.json"
    if not path.exists():
        raise DatasheetError(f"{relative(path)} is missing; run 'make signoff' first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise DatasheetError(f"{relative(path)} is not valid JSON: {problem}") from None
    for key in ("version", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{relative(path)} has no '{key}'")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{relative(path)} has no spec check")
    if report["verdict"] == "PARTIAL" or report.get("not_run"):
        raise DatasheetError(f"{relative(path)} is from a partial run; the datasheet needs a whole run")

    stamp, from_file = None, False
    for key in ("time", "finished", "date"):
        if isinstance(report.get(key), str):
            try:
                stamp = datetime.datetime.fromisoformat(report[key]).astimezone(datetime.timezone.utc)
                break
            except ValueError:
                raise DatasheetError(f"{relative(path)}: '{key}' is not an ISO time") from None
    if stamp is None:
        stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
        from_file = True
    return {"report": report, "version": report["version"], "verdict": report["verdict"], "time": stamp,
            "time_from_file": from_file}


def read_values(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{relative(path)} is missing; run 'make signoff' first")
    table = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{relative(path)} lacks the columns row, where, value, unit and netlist")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{relative(path)}:{number}: '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{relative(path)}:{number}: value is not finite")
            if not record["where"]:
                raise DatasheetError(f"{relative(path)}:{number}: no corner")
            table.setdefault(record["row"], []).append(
                Entry(record["where"], value, record["unit"] or "", record["netlist"]))
    if not table:
        raise DatasheetError(f"{relative(path)} holds no values")
    return table


def parse_where(where):
    """Corner, mismatch sample (0 for none) and conditions of a values.csv 'where'."""
    words = where.split()
    if not words:
        raise DatasheetError("empty corner in values.csv")
    corner, rest, sample = words[0], words[1:], 0
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise DatasheetError(f"cannot read the sample of '{where}'")
        sample, rest = int(rest[1]), rest[2:]
    conditions = {}
    for word in rest:
        if "=" not in word:
            raise DatasheetError(f"cannot read '{word}' in '{where}'")
        key, value = word.split("=", 1)
        conditions[key] = value
    return corner, sample, conditions


def spread(entries, typical=TYPICAL):
    """Least, typical and greatest value and their count.

    The typical value is the one at the typical corner, or the median where
    that corner holds several (mismatch samples or package cases).
    """
    if not entries:
        raise DatasheetError("no values to spread")
    numbers = [entry.value for entry in entries]
    at_typical = [entry.value for entry in entries if parse_where(entry.where)[0] == typical]
    middle = statistics.median(at_typical) if at_typical else None
    return min(numbers), middle, max(numbers), len(numbers)


def margin(row, value):
    try:
        return docs_margin(row, value)
    except ValueError as problem:
        raise DatasheetError(str(problem)) from None


def worst(row, entries):
    """The entry nearest to the row's limit, or furthest past it."""
    if not entries:
        raise DatasheetError(f"no values for row {row['name']}")
    return min(entries, key=lambda entry: margin(row, entry.value))


def row_status(report, name):
    """Whether signoff judged a row met (None when it measured nothing), and its pending reason."""
    spec = report["checks"]["spec"]
    for item in spec.get("items", []):
        if item.get("name") == name:
            return item.get("status") == "pass", item.get("pending")
    for note in spec.get("notes", []):
        match = re.match(rf"stretch row {re.escape(name)}, (met|missed|not measured)\b", note)
        if match:
            return {"met": True, "missed": False, "not measured": None}[match[1]], None
    raise DatasheetError(f"report.json gives no status for row {name}")


def status_text(row, entries, passed, pending):
    text = "not run" if not entries or passed is None else ("met" if passed else "missed")
    if row.get("stretch"):
        text += " (stretch)"
    if pending:
        text += ", pending"
    return text


def row_source(config, row):
    if row["figure"].startswith("model."):
        return "model"
    if config["kind"] == "analog" and config["library"].get("layout"):
        return "extracted layout"
    if any(cell.get("extracted") for cell in config["cell"]):
        return "extracted layout"
    return "schematic"


def quantity(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise DatasheetError(f"cannot read the value '{text}'")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def package_case(key, values):
    label, unit, scale = PARAMETERS[key]
    return f"{label} " + " and ".join(f"{quantity(value) / scale:g}" for value in values) + f" {unit}"


def conditions_text(row, corners):
    parts = []
    at = row.get("at", {})
    if "vdd" in at:
        parts.append(f"VDD {at['vdd']:g} V")
    if "temp" in at:
        parts.append(f"{at['temp']:g} C")
    for key in PARAMETERS:
        if key in at:
            parts.append(package_case(key, at[key] if isinstance(at[key], list) else [at[key]]))
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples")
    chosen = row.get("corners")
    if chosen and sorted(chosen) != sorted(corner["name"] for corner in corners):
        parts.append(" and ".join(chosen) + " only")
    return ", ".join(parts)


def number(value):
    return "" if value is None else f"{value:.4g}"


# Trim

def command_figures(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{relative(path)} is missing")
    return {name: value for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text())}


def trim_reduction(time, current):
    """Current at code 8, mean current of every code, and the code nearest the target, as the iq bench reads them."""
    _, by_code, best = iq_bench.reduction(time, current)
    return by_code[iq_bench.MID_SCALE], by_code, best


def trim_record(folder):
    """One iq run, reduced from its trace and checked against what the bench printed."""
    folder = Path(folder)
    try:
        time, vectors = read_wrdata(folder / "iq.txt", "time")
        if "iq" not in vectors:
            raise MeasureError(f"{relative(folder / 'iq.txt')} holds no vector iq")
        untrimmed, by_code, code = trim_reduction(time, vectors["iq"])
    except MeasureError as problem:
        raise DatasheetError(str(problem)) from None

    printed = command_figures(folder / "command.log")
    for name in ("trim_code", "iq_trimmed_ma"):
        if name not in printed:
            raise DatasheetError(f"{relative(folder / 'command.log')} has no {name}")
    if int(float(printed["trim_code"])) != code:
        raise DatasheetError(f"{relative(folder)}: the trace gives code {code}, the bench printed "
                             f"{printed['trim_code']}")
    if not math.isclose(by_code[code] * 1e3, float(printed["iq_trimmed_ma"]), rel_tol=1e-4):
        raise DatasheetError(f"{relative(folder)}: the trace gives {by_code[code] * 1e3:.4f} mA at code {code}, "
                             f"the bench printed {printed['iq_trimmed_ma']} mA")
    return {"untrimmed": untrimmed, "by_code": by_code, "code": code, "trimmed": by_code[code]}


def trim_records(run, corners):
    folder = Path(run) / "spec" / "iq"
    if not folder.is_dir():
        raise DatasheetError(f"{relative(folder)} is missing")
    records = {}
    for child in sorted(folder.iterdir()):
        match = re.fullmatch(r"(\w+?)(?:_sample_(\d+))?", child.name)
        if child.is_dir() and match:
            records[(match[1], int(match[2] or 0))] = trim_record(child)
    for corner in corners:
        if (corner, 0) not in records:
            raise DatasheetError(f"no iq run at {corner} in {relative(folder)}")
    return records


def error_pct(current):
    return 100.0 * (current - iq_bench.TARGET) / iq_bench.TARGET


# Bench records

def post_options(config, bench):
    """The options of a bench's post line in the configuration, as pinstack.post reads them."""
    for entry in config["bench"]:
        if entry.get("name") == bench and "post" in entry:
            words = shlex.split(entry["post"])
            if "pinstack.post" not in words:
                break
            try:
                return build_parser().parse_args(words[words.index("pinstack.post") + 1:])
            except UsageError as problem:
                raise DatasheetError(f"the {bench} post line: {problem}") from None
    raise DatasheetError(f"no pinstack.post line for bench {bench} in the configuration")


def gain_curve(path):
    try:
        freq, vectors = read_wrdata(path, "frequency")
        gain = complex_vector(vectors, "gain", path)
    except MeasureError as problem:
        raise DatasheetError(str(problem)) from None
    return freq, measure.db20(gain)


def compression_curve(path, freq, steps, step_cycles, read_cycles, start):
    try:
        _, _, result = read_sweep(path, freq, steps, step_cycles, read_cycles, start)
    except MeasureError as problem:
        raise DatasheetError(str(problem)) from None
    return result


def stability_curves(path):
    try:
        freq, vectors = read_wrdata(path, "frequency")
        s = np.empty((len(freq), 4, 4), dtype=complex)
        for row in range(4):
            for column in range(4):
                s[:, row, column] = complex_vector(vectors, f"s_{row + 1}_{column + 1}", path)
        sdd, scc = measure.mixed_mode(freq, s)
    except MeasureError as problem:
        raise DatasheetError(str(problem)) from None
    return freq, {"K, differential": measure.rollett_k(sdd), "K, common mode": measure.rollett_k(scc),
                  "mu, differential": measure.mu_load(sdd), "mu, common mode": measure.mu_load(scc)}


def share_sweep(path, devices, freq, steps, step_cycles, read_cycles, start):
    """Input power and the stack's swing shares at every amplitude step."""
    try:
        time, vectors, result = read_sweep(path, freq, steps, step_cycles, read_cycles, start)
        swings = []
        for device in STACK:
            if device not in devices:
                raise MeasureError(f"the device list has no {device}")
            drain, _, source, _ = devices[device]
            swings.append(node_voltage(vectors, drain, path, len(time)) -
                          node_voltage(vectors, source, path, len(time)))
        edges = measure.step_edges(freq, steps, step_cycles, start)
        shares = [measure.swing_shares(time, swings, freq, edge, read_cycles) for edge in edges[1:]]
    except MeasureError as problem:
        raise DatasheetError(str(problem)) from None
    return result, np.array(shares)


def stress_options(config, frequency=1e9):
    options = post_options(config, "stress")
    for index, name in enumerate(options.file or []):
        if math.isclose(options.freq[index], frequency, rel_tol=1e-9):
            return (name, options.devices, options.freq[index], options.steps[index], options.step_cycles[index],
                    options.read_cycles[index], options.start[index])
    raise DatasheetError(f"the stress post line drives no file at {frequency:g} Hz")


def run_folder(run, bench, corner, conditions=""):
    folder = Path(run) / "spec" / bench / (corner + conditions)
    if not folder.is_dir():
        raise DatasheetError(f"{relative(folder)} is missing")
    return folder


# Absolute maximum input

def absmax_summary(data, vdd, corners=()):
    """Check an absmax record and find the lowest level at each frequency."""
    for key in ("run", "signoff", "vdd", "corners", "worst"):
        if key not in data:
            raise DatasheetError(f"absmax.json has no '{key}'")
    if not math.isclose(float(data["vdd"]), vdd, rel_tol=1e-6):
        raise DatasheetError(f"absmax.json was run at {data['vdd']} V, not at the maximum supply {vdd:g} V")
    if not data["corners"]:
        raise DatasheetError("absmax.json holds no corners")
    absent = [corner for corner in corners if corner not in data["corners"]]
    if absent:
        raise DatasheetError(f"absmax.json has no run at {', '.join(absent)}")

    summary = {}
    for frequency, _ in ABSMAX_FREQUENCIES:
        reached, bounds = [], []
        for corner, entries in data["corners"].items():
            entry = entries.get(frequency)
            if entry is None:
                raise DatasheetError(f"absmax.json has no {frequency} Hz entry at {corner}")
            level, bound = absmax_entry(entry, f"{corner} at {frequency} Hz")
            (reached if entry["reached"] else bounds).append((level if entry["reached"] else bound, corner))
        summary[frequency] = absmax_worst(frequency, reached, bounds, data["worst"].get(frequency))
    return summary


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def absmax_entry(entry, where):
    """Level at which 1.8 V is reached, or the top of the sweep for a corner that never reached it."""
    for key in ("ip1db_dbm", "device", "quantity", "reached"):
        if key not in entry:
            raise DatasheetError(f"absmax.json: {where} has no '{key}'")
    if not isinstance(entry["reached"], bool):
        raise DatasheetError(f"absmax.json: 'reached' at {where} is not true or false")
    if not finite(entry["ip1db_dbm"]):
        raise DatasheetError(f"absmax.json: ip1db_dbm at {where} is not a number")
    if entry["reached"]:
        for key in ("level_dbm", "margin_db"):
            if not finite(entry.get(key)):
                raise DatasheetError(f"absmax.json: {key} at {where} is not a number")
        return entry["level_dbm"], None
    bound = entry.get("top_dbm", entry.get("level_dbm"))
    if not finite(bound):
        raise DatasheetError(f"absmax.json: {where} never reached 1.8 V and gives no top of its sweep")
    return None, bound


def absmax_worst(frequency, reached, bounds, stated):
    """The lowest level over the corners, checked against the record's own worst entry."""
    if not stated or "level_dbm" not in stated or "corner" not in stated:
        raise DatasheetError(f"absmax.json has no worst entry at {frequency} Hz")
    if not reached:
        # No corner reached 1.8 V, so every level lies above its sweep's top.
        top, corner = min(bounds)
        if stated.get("reached", False) or not finite(stated.get("above_dbm")) or \
                not math.isclose(stated["above_dbm"], top, abs_tol=1e-9):
            raise DatasheetError(f"absmax.json: at {frequency} Hz no corner reaches 1.8 V, and its worst entry "
                                 f"does not name the lowest sweep top ({top:g} dBm at {corner})")
        return {"corner": corner, "level_dbm": top, "reached": False}

    level, corner = min(reached)
    if any(bound < level for bound, _ in bounds):
        raise DatasheetError(f"absmax.json: a corner that never reached 1.8 V at {frequency} Hz stopped below "
                             f"{level:g} dBm, so the lowest level is undecided")
    if not finite(stated["level_dbm"]) or not math.isclose(stated["level_dbm"], level, abs_tol=1e-9) or \
            stated["corner"] not in [name for value, name in reached if value == level]:
        raise DatasheetError(f"absmax.json names {stated['corner']} at {stated['level_dbm']} dBm as the worst "
                             f"at {frequency} Hz, but {corner} is lowest at {level:g} dBm")
    return {"corner": corner, "level_dbm": level, "reached": True}


# README parts

def readme_parts(text):
    diagram = re.search(r"(?s)```\n(.*?INP.*?)```", text)
    pins = re.search(r"(?m)^\| Pin \| Direction \| Description \|\n\|[-| ]+\|\n((?:\|.*\|\n?)+)", text)
    trim = re.search(r"(?s)\n## Trim procedure\n(.*?)(?=\n## |\Z)", text)
    if not diagram or not pins or not trim:
        raise DatasheetError("README.md lacks its block diagram, pin table or trim procedure")
    table = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in pins[1].strip().splitlines()]
    if any(len(cells) != 3 for cells in table):
        raise DatasheetError("README.md's pin table has a row without three cells")
    procedure = re.sub(r"`([^`]+)`", r"``\1``", trim[1].strip())
    return diagram[1].rstrip("\n"), table, procedure


# Assembled IP

Rect = namedtuple("Rect", "layer x1 y1 x2 y2")
Pin = namedtuple("Pin", "name direction use rects")
Macro = namedtuple("Macro", "name left bottom width height pins")
Place = namedtuple("Place", "pin side layer x1 y1 x2 y2 rail")

EDGE_TOLERANCE = 0.005
ALONG = {"top": "from left to right", "bottom": "from left to right", "left": "from top to bottom",
         "right": "from top to bottom"}


def lef_numbers(path, words):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise DatasheetError(f"{relative(path)}: cannot read '{' '.join(words)}' as numbers") from None


def read_lef(path, cell=IP_CELL):
    """One macro of a LEF abstract: its box, in the macro's own coordinates, and its pin shapes."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{relative(path)} is missing; run 'make layout' first")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      path.read_text())
    if not macro:
        raise DatasheetError(f"{relative(path)} has no macro {cell}")
    size = re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1])
    if not size:
        raise DatasheetError(f"{relative(path)}: macro {cell} has no SIZE")
    width, height = lef_numbers(path, size.groups())
    if not (width > 0 and height > 0):
        raise DatasheetError(f"{relative(path)}: macro {cell} has a SIZE of {width:g} by {height:g}")
    origin = re.search(r"(?m)^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", macro[1])
    origin_x, origin_y = lef_numbers(path, origin.groups()) if origin else (0.0, 0.0)

    pins = {}
    for match in re.finditer(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro[1]):
        name, text = match[1], match[2]
        if "POLYGON" in text:
            raise DatasheetError(f"{relative(path)}: pin {name} has a POLYGON, which the datasheet cannot place")
        rects = []
        for port in re.findall(r"(?ms)^\s*PORT\s*$(.*?)^\s*END\s*$", text):
            layer = None
            for shape in re.finditer(r"\b(LAYER|RECT)\s+([^;]*);", port):
                words = shape[2].split()
                if shape[1] == "LAYER":
                    layer = words[0] if words else None
                    continue
                if words[:1] == ["MASK"]:
                    words = words[2:]
                if layer is None or len(words) != 4:
                    raise DatasheetError(f"{relative(path)}: pin {name} has a RECT without a layer or four numbers")
                x1, y1, x2, y2 = lef_numbers(path, words)
                rects.append(Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        if not rects:
            raise DatasheetError(f"{relative(path)}: pin {name} has no RECT")
        direction = re.search(r"\bDIRECTION\s+(\w+)\s*;", text)
        use = re.search(r"\bUSE\s+(\w+)\s*;", text)
        pins[name] = Pin(name, direction[1] if direction else "", use[1] if use else "SIGNAL", rects)
    if not pins:
        raise DatasheetError(f"{relative(path)}: macro {cell} has no pins")
    return Macro(cell, -origin_x, -origin_y, width, height, pins)


def layer_name(layer):
    return re.sub(r"^met(\d)$", r"metal\1", layer)


def microns(value):
    return f"{round(value, 3) + 0.0:.3f}".rstrip("0").rstrip(".")


def pin_places(macro):
    """Each pin shape in um from the cell's lower-left corner, with the edge it reaches.

    A supply rail is placed on the side of the cell it runs along instead,
    since it may reach no edge at all.
    """
    places = []
    for pin in macro.pins.values():
        rail = pin.use in ("POWER", "GROUND")
        for rect in pin.rects:
            x1, x2 = rect.x1 - macro.left, rect.x2 - macro.left
            y1, y2 = rect.y1 - macro.bottom, rect.y2 - macro.bottom
            if min(x1, y1) < -EDGE_TOLERANCE or x2 > macro.width + EDGE_TOLERANCE or \
                    y2 > macro.height + EDGE_TOLERANCE:
                raise DatasheetError(f"pin {pin.name} reaches outside the cell")
            if rail and y2 - y1 >= x2 - x1:
                side = "left" if x1 + x2 < macro.width else "right"
            elif rail:
                side = "bottom" if y1 + y2 < macro.height else "top"
            else:
                reached = [edge for edge, gap in (("left", x1), ("bottom", y1), ("right", macro.width - x2),
                                                  ("top", macro.height - y2)) if gap <= EDGE_TOLERANCE]
                if len(reached) != 1:
                    raise DatasheetError(f"pin {pin.name} reaches {len(reached)} edges of the cell, not one")
                side = reached[0]
            places.append(Place(pin.name.upper(), side, layer_name(rect.layer), x1, y1, x2, y2, rail))
    return places


def and_list(items, serial=False):
    items = list(items)
    if len(items) < 3:
        return " and ".join(items)
    return ", ".join(items[:-1]) + ("," if serial else "") + " and " + items[-1]


def pin_names(names):
    """Names in order, with a run of three or more numbered bits written as its first to its last."""
    groups = []
    for name in names:
        bit = re.fullmatch(r"(\D+)(\d+)", name)
        last = groups[-1] if groups else None
        if bit and last and last["prefix"] == bit[1] and abs(int(bit[2]) - last["indices"][-1]) == 1 and \
                (len(last["indices"]) < 2 or int(bit[2]) - last["indices"][-1] ==
                 last["indices"][-1] - last["indices"][-2]):
            last["indices"].append(int(bit[2]))
            last["names"].append(name)
        else:
            groups.append({"prefix": bit[1] if bit else None, "indices": [int(bit[2])] if bit else [],
                           "names": [name]})
    words = []
    for group in groups:
        if len(group["names"]) >= 3:
            words.append(f"{group['names'][0]} to {group['names'][-1]}")
        else:
            words += group["names"]
    return and_list(words)


def rail_depth(place, macro):
    return {"left": place.x1, "right": macro.width - place.x2, "bottom": place.y1,
            "top": macro.height - place.y2}[place.side]


def pin_map_text(macro, places):
    """Where the pins sit, one sentence for each edge that has signal pins and one for the rails."""
    sentences = []
    for side in ("top", "bottom", "left", "right"):
        here = [place for place in places if not place.rail and place.side == side]
        here.sort(key=lambda place: place.x1 if side in ("top", "bottom") else -place.y2)
        names = list(dict.fromkeys(place.pin for place in here))
        if not names:
            continue
        layers = and_list(dict.fromkeys(place.layer for place in here))
        if len(names) == 1:
            sentences.append(f"{names[0]} is on the {side} edge in {layers}.")
        else:
            sentences.append(f"{pin_names(names)} are on the {side} edge in {layers}, {ALONG[side]}.")

    rails = [place for place in places if place.rail]
    if rails:
        names = list(dict.fromkeys(place.pin for place in rails))
        layers = and_list(dict.fromkeys(place.layer for place in rails))
        widths = sorted({round(min(place.x2 - place.x1, place.y2 - place.y1), 3) for place in rails})
        wide = f"{microns(widths[0])} um" if len(widths) == 1 else f"{microns(widths[0])} to {microns(widths[-1])} um"
        sides = [side for side in ("left", "right", "bottom", "top") if any(place.side == side for place in rails)]
        orders = {}
        for side in sides:
            here = [place for place in rails if place.side == side]
            outward = sorted(here, key=lambda place: rail_depth(place, macro))
            orders[side] = tuple(dict.fromkeys(place.pin for place in outward))
        if len(names) == 1:
            sentence = f"{names[0]} is a {layers} rail {wide} wide"
        else:
            sentence = f"{and_list(names)} are {layers} rails {wide} wide"
        sentence += f" along the {and_list(sides)} side{'s' if len(sides) > 1 else ''}"
        arrangements = set(orders.values())
        if len(arrangements) == 1 and len(names) == 2 and len(next(iter(arrangements))) == 2:
            outer, inner = next(iter(arrangements))
            sentence += f", {inner} inside and {outer} outside."
        elif len(names) > 1:
            sentence += ". " + " ".join(f"On the {side} side they are {and_list(order)} from the outside in."
                                        for side, order in orders.items())
        else:
            sentence += "."
        sentences.append(sentence)
    return " ".join(sentences)


def pin_position_rows(places):
    return [[place.pin, f"{place.side} {'rail' if place.rail else 'edge'}", place.layer,
             f"{microns(place.x1)} to {microns(place.x2)}", f"{microns(place.y1)} to {microns(place.y2)}"]
            for place in places]


def readme_pin_names(pins):
    """The pin names of README.md's pin table, with a bus such as TRIM3..TRIM0 written out."""
    names = []
    for cells in pins:
        for part in re.split(r",\s*", cells[0].strip()):
            bus = re.fullmatch(r"(\D+?)(\d+)\.\.(\D+?)(\d+)", part)
            if bus and bus[1] == bus[3]:
                first, last = int(bus[2]), int(bus[4])
                step = 1 if last >= first else -1
                names += [f"{bus[1]}{index}" for index in range(first, last + step, step)]
            elif re.fullmatch(r"\w+", part):
                names.append(part)
            else:
                raise DatasheetError(f"cannot read the pin name '{part}' in README.md's pin table")
    return names


def check_pins(listed, macro, lef_name):
    drawn = {name.upper() for name in macro.pins}
    listed = {name.upper() for name in listed}
    if drawn != listed:
        raise DatasheetError(f"README.md's pin table and {lef_name} disagree (only in the table: "
                             f"{', '.join(sorted(listed - drawn)) or 'none'}, only in the LEF: "
                             f"{', '.join(sorted(drawn - listed)) or 'none'})")


def report_sides(report, cell=IP_CELL):
    """Width and height of a cell as its report gives them, or None."""
    figures = report.get("figures", {})
    width, height = figures.get(f"{cell}.width_um"), figures.get(f"{cell}.height_um")
    if finite(width) and finite(height):
        return float(width), float(height)
    for item in report.get("checks", {}).get("lef", {}).get("items", []):
        if item.get("name") == f"{cell}/size":
            match = re.fullmatch(r"([0-9.]+) by ([0-9.]+) um", item.get("text", ""))
            if not match:
                raise DatasheetError(f"cannot read the size '{item.get('text')}' of the lef check")
            return float(match[1]), float(match[2])
    return None


def ip_size(report, lef_sides, cell=IP_CELL):
    """Area, width and height of the IP, from its report and the LEF's SIZE, which must agree."""
    area = report.get("figures", {}).get(f"{cell}.area_um2")
    if not finite(area) or area <= 0:
        raise DatasheetError(f"the {cell} report.json has no {cell}.area_um2")
    sides = report_sides(report, cell)
    if sides and lef_sides and not all(math.isclose(a, b, abs_tol=1e-3) for a, b in zip(sides, lef_sides)):
        raise DatasheetError(f"the report gives {microns(sides[0])} x {microns(sides[1])} um and the LEF "
                             f"{microns(lef_sides[0])} x {microns(lef_sides[1])} um; the LEF has changed since "
                             "the run")
    sides = sides or lef_sides
    if not sides:
        raise DatasheetError(f"neither the {cell} report.json nor the LEF gives the width and height")
    width, height = sides
    if not math.isclose(width * height, area, rel_tol=0.01):
        raise DatasheetError(f"{cell}.area_um2 is {area:g} um2, but {microns(width)} x {microns(height)} um is "
                             f"{width * height:g} um2")
    return area, width, height


def check_unchanged(report, path, label):
    """Refuse a file that differs from the one a run read, where its report records the hash."""
    recorded = report.get("inputs", {}).get(relative(path))
    if recorded and hashlib.sha256(Path(path).read_bytes()).hexdigest() != recorded:
        raise DatasheetError(f"{relative(path)} has changed since run {label}; run 'make signoff' again")


def ip_note(config, config_name, label, corners, whole="A"):
    """Which rows the assembled IP runs and at which corners, as its configuration lists them."""
    groups = {}
    for row in config["spec"]:
        groups.setdefault(tuple(row.get("corners") or corners), []).append(row["name"])
    if not groups:
        raise DatasheetError(f"{config_name} has no rows")
    parts = []
    for chosen, names in groups.items():
        where = "at every corner" if sorted(chosen) == sorted(corners) else f"at {and_list(chosen)}"
        parts.append(f"{and_list(names)}{' each' if len(names) > 1 else ''} {where}")
    return (f"Run {label} simulates the delivered cell, the assembled IP extracted flat with the wiring "
            f"between the blocks, on the rows listed in {config_name} at the corners named there: "
            f"{and_list(parts, serial=True)}. Every other row of the whole driver comes from run {whole}, where "
            "the core, the pre-driver and the divider are each extracted and joined by the ideal top level.")


def deliverables(config, cell=IP_CELL):
    library = config["library"]
    extracted = [entry.get("extracted") for entry in config["cell"] if entry.get("name") == cell]
    for key in ("layout", "lef"):
        if not library.get(key):
            raise DatasheetError(f"the IP's configuration gives no {key}")
    if not extracted or not extracted[0]:
        raise DatasheetError(f"the IP's configuration gives no extracted netlist of {cell}")
    return list_table(["Deliverable", "File", "Made by", "Committed"], [
        ["Layout (GDS)", f"``{library['layout']}``", "make layout, from the Magic scripts in layout/", "no"],
        ["LEF abstract", f"``{library['lef']}``", "make layout, written by Magic", "no"],
        ["Extracted netlist, flat, capacitance only, parallel fingers merged", f"``{extracted[0]}``",
         "make layout", "no"],
        ["Schematics", "``circuits/*.spice``", "by hand", "yes"],
        ["Behavioural model", "``pinstack/model.py``", "by hand", "yes"],
        ["Sign-off configurations", "``signoff/*.toml``", "by hand", "yes"],
        ["Datasheet", "``doc/datasheet.rst``", "make datasheet", "yes"],
    ])


def absmax_config(data):
    """The configuration that an absmax record names, or None where it names none."""
    config = data.get("config")
    if config is not None and (not isinstance(config, str) or not config.strip()):
        raise DatasheetError("absmax.json names its configuration as something other than a file name")
    return config


# Text

def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines)


def escape(text):
    return text.replace("|", "\\|").replace("*", "\\*")


def paragraph(text, first="", rest=""):
    return textwrap.fill(text, 79, initial_indent=first, subsequent_indent=rest, break_on_hyphens=False)


def heading(text, mark="-"):
    return f"{text}\n{mark * len(text)}\n"


def figure_rows(config, table, run_info, label, gaps, extra="", named=None):
    """The table's rows of one run, with named as the source of every row but the model's."""
    body, model_rows = [], []
    for row in config["spec"]:
        entries = table.get(row["name"], [])
        source = row_source(config, row)
        if named and source != "model":
            source = named
        passed, pending = row_status(run_info["report"], row["name"])
        status = status_text(row, entries, passed, pending)
        if source == "model":
            model_rows.append((row, entries, status, pending))
        if entries:
            low, middle, high, _ = spread(entries)
            cells = [number(low), number(middle), number(high)]
        else:
            gaps.missing("model" if source == "model" else "",
                         f"row {row['name']} ({row['figure']}) has no value in run {label}")
            cells = ["", "", ""]
        conditions = ", ".join(part for part in (extra, conditions_text(row, config["corner"])) if part)
        body.append([f"{escape(LABELS.get(row['name'], row.get('about', row['name'])))} ({row['name']})",
                     conditions, *cells, row.get("unit", ""), limit_text(row, unit=False), f"{source}, run {label}", status])
    return body, model_rows


def run_line(label, config_name, info):
    return (f"Run {label}: signoff {info['version']} on {config_name}, report.json of "
            f"{info['time']:%Y-%m-%d %H:%M} UTC (verdict {info['verdict']})")


def trim_section(records, corners, procedure):
    body = []
    for corner in corners:
        nominal = records[(corner, 0)]
        samples = [record for (name, seed), record in records.items() if name == corner and seed]
        codes = [record["code"] for record in samples]
        body.append([corner, f"{nominal['untrimmed'] * 1e3:.2f}", str(nominal["code"]),
                     f"{nominal['trimmed'] * 1e3:.2f}", f"{error_pct(nominal['trimmed']):+.2f}",
                     f"{min(codes)} to {max(codes)} ({len(codes)})" if codes else "none run",
                     f"{max(abs(error_pct(record['trimmed'])) for record in samples):.2f}" if samples else ""])
    table = list_table(["Corner", "At code 8 (mA)", "Code chosen", "At that code (mA)", "Error (%)",
                        "Codes over mismatch (samples)", "Worst error over mismatch (%)"], body)
    return f"""{heading("Trim procedure")}
{procedure}

The iq bench runs this search at every corner and mismatch sample. It steps
the code in a power-up transient, and each code's current is the mean of the
summed choke currents once the step has settled. The codes below were reduced
again from those transients for this datasheet and agree with the codes the
bench printed.

{table}

The current of every code at each corner is plotted under Typical
performance.
"""


def package_section(config, table):
    rows = {row["name"]: row for row in config["spec"]}
    pairs = [("k", "k_package"), ("mu", "mu_package"), ("rf_loop", "rf_loop_package")]
    body = []
    for nominal, packaged in pairs:
        if nominal not in rows or packaged not in rows:
            raise DatasheetError(f"the configuration lacks row {nominal} or {packaged}")
        for name in (nominal, packaged):
            if not table.get(name):
                raise DatasheetError(f"row {name} has no value")
        base = worst(rows[nominal], table[nominal])
        spread_worst = worst(rows[packaged], table[packaged])
        corner, _, conditions = parse_where(spread_worst.where)
        case = ", ".join(package_case(key, [conditions[key]]) for key in PARAMETERS if key in conditions)
        body.append([f"{LABELS.get(packaged, packaged)} ({packaged})", f"{base.value:.4g} ({base.where})",
                     f"{spread_worst.value:.4g} ({corner}, {case})", rows[packaged].get("unit", ""),
                     limit_text(rows[packaged], unit=False)])
    table_text = list_table(["Figure", "Worst, nominal package", "Worst over the package cases", "Unit",
                             "Limit"], body)
    return f"""{heading("Package assumptions")}
The benches place the IP in this package and board, and every figure above
assumes it:

- Each output has an estimated pad of 150 fF and a 0.5 nH bond wire to a
  50 ohm termination that returns to VDD.
- Each output is fed from the board supply by a 1 uH choke with a Q of 30 at
  1 GHz (1 ohm in series, 188 kohm across).
- VDD reaches the IP through 1 nH and 0.2 ohm. The IP carries its own
  decoupling, 100 pF of MIM in series with 2.5 ohm of poly, which keeps the Q
  of the supply bond wire's resonance near 1.
- The inputs are driven by 50 ohm per side in antiphase.

Stability was also run with the bond wire at 0.3 and 1 nH and the pad at 100
and 300 fF, at every corner, in all four combinations. A lossless pad or bond
wire cannot move K, which is why mu and the Rf-Cfb loop margin are shown as
well. A package outside these cases has not been simulated.

{table_text}
"""


def peak(table, names):
    missing = [name for name in names if not table.get(name)]
    if missing:
        raise DatasheetError(f"row {', '.join(missing)} has no value")
    return max(entry.value for name in names for entry in table[name])


def absmax_section(summary, data, table, ip_table, core_table, corners, vdd):
    stack = peak(table, ("stress_vds", "stress_vgs", "stress_vdg"))
    assembled = peak(ip_table, ("ip_stress_vds", "ip_stress_vgs", "ip_stress_vdg"))
    core = peak(core_table, ("stress_vds",))
    powerup = peak(table, ("powerup_vds", "powerup_vgs", "powerup_vdg"))
    ratings = [["Supply VDD", f"{vdd:g}", "V",
                f"stack shown to {stack:.3f} V (whole driver, run A), {assembled:.3f} V (assembled IP, run E), "
                f"{core:.3f} V in VDS (core alone, run B) and {powerup:.3f} V (power-up ramp, run A) at this "
                "supply"]]
    for frequency, label in ABSMAX_FREQUENCIES:
        if not summary:
            ratings.append([f"RF input level at {label}", "not run", "dBm", "the stress sweep past compression"])
            continue
        found = summary[frequency]
        entry = data["corners"][found["corner"]][frequency]
        if found["reached"]:
            condition = (f"differential at the pins, at {vdd:g} V, worst at {found['corner']}, where "
                         f"{entry['device']} reaches 1.8 V ({entry['quantity']}) {entry['margin_db']:.1f} dB past "
                         f"input compression")
        else:
            condition = (f"differential at the pins, at {vdd:g} V, the lowest top of the sweep (at "
                         f"{found['corner']}), up to which no 1.8 V device reached 1.8 V at any corner")
        ratings.append([f"RF input level at {label}", f"{found['level_dbm']:.1f}", "dBm", condition])
    text = f"""{heading("Absolute maximum ratings")}
The three stacked devices of each arm are 1.8 V devices, and they are kept at
or below 1.8 V by sharing the rail, up to compression. M1's VDS passes 1.8 V
for a short time after EN falls at fast transistors, 85 C and 3.465 V. The
pre-driver, the bias devices and the trim switches are thick-oxide 5 V devices,
so the stack sets both limits below.
No supply above the specification's maximum of {vdd:g} V has been simulated,
so that is also the absolute maximum. The stack's peak voltages at that supply
up to compression are listed below for each run that measures them. The drawn
core's own bench measures VDS alone and drives the core through the
pre-driver's output resistance.

{list_table(["Parameter", "Maximum", "Unit", "Condition"], ratings)}
"""
    if summary:
        per_corner = []
        for corner in corners:
            entries = data["corners"][corner]
            cells = [corner]
            for frequency, _ in ABSMAX_FREQUENCIES:
                entry = entries[frequency]
                level = absmax_entry(entry, corner)
                level = f"{level[0]:.1f}" if entry["reached"] else f"above {level[1]:.1f}"
                cells += [level, f"{entry['ip1db_dbm']:.1f}", f"{entry['device']} {entry['quantity']}"]
            per_corner.append(cells)
        swept = absmax_config(data)
        origin = f"on {swept}" if swept else \
            f"as recorded in {relative(ABSMAX)}, which does not name the configuration it ran on"
        sweep = paragraph(f"The input levels come from a stress sweep run past compression at {vdd:g} V, "
                          f"{origin} (run of {data['run']}, signoff {data['signoff']}). Levels are in dBm, "
                          f"differential at the pins. A corner marked above did not reach 1.8 V within its "
                          f"sweep.")
        text += f"""
{sweep}

{list_table(["Corner", "1 GHz level", "1 GHz IP1dB", "1 GHz device", "50 MHz level", "50 MHz IP1dB",
             "50 MHz device"], per_corner)}
"""
    text += """
The stress rows hold the stack to 1.8 V only up to 1-dB compression. A driver
of multi-carrier signals sees peaks well above its average power, and these
peaks can pass the rated input level while the average input stays below
compression. The rating applies to the peaks of the signal.
"""
    return text


def model_section(model_rows, report, gaps):
    lines = [heading("Model")]
    lines.append(paragraph("These rows come from the Python model of gain, band edges, third-order "
                           "nonlinearity, noise and trim steps (doc/model.rst), fitted at each corner from "
                           "simulations of the pre-driver and the core on their own. OIP3 is the model's. "
                           "The other rows hold the model to the whole driver on transistors in the same "
                           "run: gain at 1 GHz, both band edges, the noise figure and the current at every "
                           "trim code. doc/twotone.rst sets the model's IM3 beside two-tone transients of "
                           "the whole driver.") + "\n")
    body, absent = [], []
    for row, entries, status, reason in model_rows:
        if entries:
            low, middle, high, _ = spread(entries)
            body.append([f"{row['name']} ({row['figure']})", number(low), number(middle), number(high),
                         row.get("unit", ""), limit_text(row, unit=False), status])
        else:
            text = f"{row['name']} ({row['figure']}): not run." + (f" Pending: {reason}." if reason else "")
            absent.append(paragraph(text, "- ", "  "))
    named = {row["figure"] for row, *_ in model_rows}
    for name, value in sorted(report.get("figures", {}).items()):
        if name.startswith("model.") and name not in named and isinstance(value, (int, float)):
            body.append([name, "", number(value), "", "", "", "reported, no row"])
    if body:
        lines.append(list_table(["Row", "Min", "Typ", "Max", "Unit", "Limit", "Status"], body))
    if absent:
        lines.append("\n".join(absent))
    if not model_rows:
        gaps.missing("model", "the configuration has no row with a model.* figure")
        lines.append("No model figure is in the run: not run.")
    return "\n".join(lines) + "\n"


# Enable mode

STANDBY_NODES = (("n1p", "n1 (p arm)"), ("n2p", "n2 (p arm)"), ("nstack", "replica middle"), ("nrep", "nrep"))


def standby_nodes(run, corners, vdd):
    """Each inner node at the standby operating point and at the end of the standby transient, by corner."""
    body = []
    for corner in corners:
        folder = run_folder(run, "standby", corner, f"_vdd_{vdd:g}")
        printed = command_figures(folder / "run.log")
        read = command_figures(folder / "post.log")
        cells = [corner]
        for node, _ in STANDBY_NODES:
            try:
                cells.append(f"{float(printed[f'op_{node}_v']):.3f} / {float(read[f'{node}_end_v']):.3f}")
            except (KeyError, ValueError):
                raise DatasheetError(f"{relative(folder)} lacks the standby level of {node}") from None
        body.append(cells)
    return list_table(["Corner"] + [f"{label} (V)" for _, label in STANDBY_NODES], body)


def enable_section(table, ip_table, corners, cycle_plot, nodes_table, vdd):
    body = []
    for name, ip_name, words in ENABLE_ROWS:
        entries = table.get(name)
        if not entries:
            raise DatasheetError(f"row {name} has no value")
        low, middle, high, _ = spread(entries)
        ip_entries = ip_table.get(ip_name, [])
        assembled = ", ".join(f"{entry.value:.3g} ({entry.where})" for entry in ip_entries) or "not run"
        body.append([words, number(low), number(middle), number(high), entries[0].unit, assembled])
    table_text = list_table(["Parameter", "Min", "Typ", "Max", "Unit", "Assembled IP, run E"], body,
                            widths=[40, 7, 7, 7, 5, 34])
    figure = ""
    if cycle_plot:
        figure = f"""
.. figure:: {cycle_plot}
   :width: 80%

   Output-stage current and output amplitude through an EN cycle with a
   1 GHz tone 10 dB below compression, on the assembled IP at tt (make
   enable-cycle). EN falls at 0.2 us and rises at 1.6 us.
"""
    return f"""{heading("Enable and standby")}
EN is a CMOS input referred to VDD, and high is on. A time-division duplex
remote unit drops EN for every receive slot. In standby the pre-driver tail,
the stack bias and the trim mirror are off and the divider stays on, so the
outputs rest at VDD through their chokes and the upper gates hold their bias.
On EN rising the stack comes up first and the pre-driver tail follows after a
delay, and on EN falling the tail ramps down before the stack turns off. The
supply detector keeps the IP in standby until VDD has passed about 2 V, so
EN may be tied high at power-up.

Min, typical and max are over the corners of run A ({", ".join(corners)}).
Turn-on starts from the standby operating point and turn-off from the trimmed
operating point. The stress of every 1.8 V device in standby, through EN
cycles with the input idle and at 1-dB compression, and at power-up with EN
low is listed under Electrical characteristics. Those rows cover the four
corners. At fast transistors, 85 C and 3.465 V, M1's VDS passes 1.8 V for a
short time after each EN fall.

{table_text}

With the stack off, leakage alone would lift n1 to within a few tens of
millivolts of vg2. A 5 uA trickle holds n1 of each arm and the replica's middle
node, n2 settles on the same current, and nrep is tied to vg2. The table gives
each node at {vdd:g} V as the operating point with EN low finds it, and then at
the end of a 10 us transient after EN falls (standby bench of run A). The two
agree to the millivolt, and no node moves by more than 0.01 mV in the
transient's last microsecond.

{nodes_table}
{figure}"""


def plot_enable(path):
    time, vectors = read_wrdata(path, "time")
    for name in ("vout", "stage"):
        if name not in vectors:
            raise DatasheetError(f"{relative(path)} has no vector {name}")
    period = 5e-9
    count = int((time[-1] - time[0]) / period * (1 + 1e-9))
    ends, current = measure.window_means(time, vectors["stage"], time[0], period, count)
    amplitude = [abs(measure.fundamental(time, vectors["vout"], 1e9, end, 5)) for end in ends]
    figure, (current_axes, amplitude_axes) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    current_axes.plot(ends * 1e6, current * 1e3)
    amplitude_axes.plot(ends * 1e6, amplitude)
    current_axes.set_ylabel("Stage current (mA)")
    amplitude_axes.set_ylabel("Output amplitude (V)")
    amplitude_axes.set_xlabel("Time (us)")
    for axes in (current_axes, amplitude_axes):
        for edge in ENABLE_EDGES:
            axes.axvline(edge * 1e6, color="grey", linestyle=":")
        axes.grid(True, alpha=0.3)
    return save(figure, "datasheet_enable.png")


# Plots

def corner_colors(corners):
    palette = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_gain(run, corners, colors):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in corners:
        freq, gain = gain_curve(run_folder(run, "ac", corner) / "ac.txt")
        axes.semilogx(freq, gain, color=colors[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    return save(figure, "datasheet_gain.png")


def plot_compression(run, config, corners, colors):
    options = post_options(config, "p1db")
    figure, (power_axes, gain_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for corner in corners:
        result = compression_curve(run_folder(run, "p1db", corner) / options.file, options.freq, options.steps,
                                   options.step_cycles, options.read_cycles, options.start)
        power_axes.plot(result["pin_dbm"], result["pout_dbm"], color=colors[corner], label=corner)
        power_axes.plot(result["ip1db_dbm"], result["op1db_dbm"], "o", color=colors[corner], markersize=4)
        gain_axes.plot(result["pin_dbm"], result["gain_db"], color=colors[corner], label=corner)
    power_axes.set_ylabel("Output power (dBm)")
    gain_axes.set_ylabel("Gain (dB)")
    for axes in (power_axes, gain_axes):
        axes.set_xlabel("Input power (dBm)")
        axes.grid(True, alpha=0.3)
    gain_axes.legend()
    return save(figure, "datasheet_compression.png")


def plot_stability(run, corners, colors):
    figure, (k_axes, mu_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for corner in corners:
        freq, curves = stability_curves(run_folder(run, "sp", corner) / "sp.txt")
        for name, values in curves.items():
            style = "-" if "differential" in name else "--"
            label = corner if "differential" in name else None
            if name.startswith("K"):
                k_axes.loglog(freq, values, style, color=colors[corner], label=label)
            else:
                mu_axes.semilogx(freq, values, style, color=colors[corner], label=label)
    k_axes.set_ylabel("K")
    mu_axes.set_ylabel("mu")
    for axes in (k_axes, mu_axes):
        axes.axhline(1.0, color="black", linewidth=0.8)
        axes.set_xlabel("Frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
    k_axes.legend(title="solid differential,\ndashed common mode", fontsize="small", title_fontsize="small")
    return save(figure, "datasheet_stability.png")


def plot_shares(run, config, corners):
    name, devices_file, freq, steps, step_cycles, read_cycles, start = stress_options(config)
    devices = read_devices_checked(ROOT / devices_file)
    figure, grid = plt.subplots(2, 2, figsize=FIGURE_SIZE, sharex=True, sharey=True)
    for axes, corner in zip(grid.flat, corners):
        folder = stress_folder(run, corner)
        result, shares = share_sweep(folder / name, devices, freq, steps, step_cycles, read_cycles, start)
        for index, device in enumerate(STACK):
            axes.plot(result["pin_dbm"], 100 * shares[:, index], label=device.upper()[:2])
        axes.axvline(result["pin_dbm"][result["step"]], color="gray", linewidth=0.8, linestyle=":")
        axes.set_title(f"{corner}, {folder.name.split('vdd_')[-1]} V", fontsize="small")
        axes.grid(True, alpha=0.3)
    for axes in grid[1]:
        axes.set_xlabel("Input power (dBm)")
    for axes in grid[:, 0]:
        axes.set_ylabel("Swing share (%)")
    grid[0, 0].legend(fontsize="small")
    return save(figure, "datasheet_shares.png")


def plot_trim(records, corners, colors):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in corners:
        by_code = records[(corner, 0)]["by_code"]
        axes.plot(list(by_code), [value * 1e3 for value in by_code.values()], "o-", markersize=3,
                  color=colors[corner], label=corner)
    target = iq_bench.TARGET * 1e3
    axes.axhspan(0.95 * target, 1.05 * target, color="gray", alpha=0.15, label="40 mA ± 5 %")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Output-stage current (mA)")
    axes.set_xticks(range(16))
    axes.grid(True, alpha=0.3)
    axes.legend()
    return save(figure, "datasheet_trim.png")


def read_devices_checked(path):
    try:
        return read_devices(path)
    except MeasureError as problem:
        raise DatasheetError(str(problem)) from None


def stress_folder(run, corner):
    found = sorted((Path(run) / "spec" / "stress").glob(f"{corner}_vdd_*"))
    found = [folder for folder in found if re.fullmatch(rf"{re.escape(corner)}_vdd_[0-9.]+", folder.name)]
    if len(found) != 1:
        raise DatasheetError(f"expected one stress run at {corner}, found {len(found)}")
    return found[0]


# Document

def input_match(run, corners, at_hz=1.2e9):
    """Differential input reflection at the band's upper end, in dB, from each corner's sp run."""
    values = {}
    for corner in corners:
        path = run_folder(run, "sp", corner) / "sp.txt"
        freq, vectors = read_wrdata(path, "frequency")
        s = np.empty((len(freq), 4, 4), dtype=complex)
        for row in range(4):
            for column in range(4):
                s[:, row, column] = complex_vector(vectors, f"s_{row + 1}_{column + 1}", path)
        differential, _ = measure.mixed_mode(freq, s)
        band = freq <= at_hz
        if not np.any(band) or freq[0] > 1e9:
            raise DatasheetError(f"{relative(path)} does not reach down to 1 GHz")
        values[corner] = float(np.max(20 * np.log10(np.abs(differential[band, 0, 0]))))
    return values


def datasheet(gaps):
    config = read_config(CONFIG)
    core_config = read_config(CORE_CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    if TYPICAL not in corners:
        raise DatasheetError(f"the configuration has no {TYPICAL} corner")
    supplies = [corner["vdd"] for corner in config["corner"]]
    temperatures = [corner["temp"] for corner in config["corner"]]

    run_info = read_report(RUN)
    core_info = read_report(CORE_RUN)
    table = read_values(RUN / "spec" / "values.csv")
    core_table = read_values(CORE_RUN / "spec" / "values.csv")
    diagram, pins, procedure = readme_parts((ROOT / "README.md").read_text())
    records = trim_records(RUN, corners)

    ip_config = read_config(IP_CONFIG)
    ip_info = read_report(IP_RUN)
    ip_table = read_values(IP_RUN / "spec" / "values.csv")
    if not ip_config["library"].get("lef"):
        raise DatasheetError(f"{IP_CONFIG} gives no LEF")
    lef = ROOT / ip_config["library"]["lef"]
    macro = read_lef(lef)
    check_unchanged(ip_info["report"], lef, "E")
    check_pins(readme_pin_names(pins), macro, relative(lef))
    ip_area, ip_width, ip_height = ip_size(ip_info["report"], (macro.width, macro.height))
    places = pin_places(macro)
    if not (DOC / PIN_MAP).exists():
        raise DatasheetError(f"{relative(DOC / PIN_MAP)} is missing; run 'make layout-png' first")

    body, model_rows = figure_rows(config, table, run_info, "A", gaps)
    match = input_match(RUN, corners)
    body.append(["Input reflection, differential, worst up to 1.2 GHz", "each corner",
                 number(min(match.values())), number(match[TYPICAL]), number(max(match.values())), "dB",
                 "none", "extracted layout, run A (sp bench)", "reported"])
    ip_body, _ = figure_rows(ip_config, ip_table, ip_info, "E", gaps, named=IP_SOURCE)
    body += ip_body
    core_body, _ = figure_rows(core_config, core_table, core_info, "B", gaps, "core alone")
    blocks = []
    for label, name, words in BLOCKS:
        info = read_report(ROOT / "build" / "signoff" / name)
        block_body, _ = figure_rows(read_config(f"signoff/{name}.toml"), read_values(
            ROOT / "build" / "signoff" / name / "spec" / "values.csv"), info, label, gaps, words)
        core_body += block_body
        blocks.append((label, name, info))

    summary, data = None, None
    if ABSMAX.exists():
        try:
            data = json.loads(ABSMAX.read_text())
        except json.JSONDecodeError as problem:
            raise DatasheetError(f"{relative(ABSMAX)} is not valid JSON: {problem}") from None
        summary = absmax_summary(data, max(supplies), corners)
    else:
        gaps.missing("absmax", f"{relative(ABSMAX)} is missing; run 'make absmax' first")

    cycle_plot = None
    if ENABLE_CYCLE.exists():
        cycle_plot = plot_enable(ENABLE_CYCLE).name
    else:
        gaps.missing("enable", f"{relative(ENABLE_CYCLE)} is missing; run 'make enable-cycle' first")

    colors = corner_colors(corners)
    plots = [plot_gain(RUN, corners, colors), plot_compression(RUN, config, corners, colors),
             plot_stability(RUN, corners, colors), plot_shares(RUN, config, corners),
             plot_trim(records, corners, colors)]

    areas = {}
    for name, info in [("core", core_info)] + [(name, info) for _, name, info in blocks]:
        areas[name] = info["report"].get("figures", {}).get(f"{name}.area_um2")
        if areas[name] is None:
            raise DatasheetError(f"the {name} report.json has no {name}.area_um2")
    power = table.get("power")
    if not power:
        raise DatasheetError("row power has no value")
    power_typical = spread(power)[1]

    description = paragraph(
        "pinstack is a differential stacked-FET linear driver for a traveling-wave Mach-Zehnder modulator, on "
        "SKY130 from one 3.3 V rail. Each arm stacks three nfet_01v8 devices, so the rail is shared by three "
        "1.8 V devices, and a resistive feedback loop around each stack sets gain, bandwidth and stability. A "
        "resistively loaded differential pre-driver with a 100 ohm input termination drives the stacks, a poly "
        "divider sets the stacked gates' DC, and a replica bias loop with a 4-bit trim sets the output-stage "
        f"current to 40 mA. The IP draws at most {power_typical:.0f} mW at tt, idle or at compression. The "
        f"drawn blocks take {areas['core'] / 1e6:.3f} mm2 (core), {areas['predriver'] / 1e6:.3f} mm2 "
        f"(pre-driver) and {areas['divider'] / 1e6:.3f} mm2 (divider), {sum(areas.values()) / 1e6:.3f} mm2 "
        f"in all before they are assembled. Assembled with the wiring between them and the supply rails, the "
        f"IP is {microns(ip_width)} x {microns(ip_height)} um ({ip_area / 1e6:.3f} mm2, as run E's lvs check "
        "reports it).")
    runs = [run_line("A", CONFIG, run_info), run_line("B", CORE_CONFIG, core_info)]
    runs += [run_line(label, f"signoff/{name}.toml", info) for label, name, info in blocks]
    runs.append(run_line("E", IP_CONFIG, ip_info))
    if data:
        swept = absmax_config(data)
        runs.append(f"Absolute maximum input: {relative(ABSMAX)} of the run of {data['run']} "
                    f"(signoff {data['signoff']}" + (f" on {swept})" if swept else ")"))
    times_note = ""
    if any(info["time_from_file"] for info in [run_info, core_info, ip_info] + [info for _, _, info in blocks]):
        times_note = "\n" + paragraph("The reports hold no time of their own, so each time above is the "
                                       "modification time of its report.json.") + "\n"
    gaps_text = "The datasheet was generated with ``--allow-missing`` and is not for signature." \
        if gaps.found else ""
    gap_lines = ""
    if gaps.found:
        gap_lines = "\n**Not run:**\n\n" + "\n".join(paragraph(f"{message}.", "- ", "  ")
                                                       for _, message in gaps.found) + f"\n\n{gaps_text}\n"

    pin_table = list_table(["Pin", "Direction", "Description"], pins, widths=[15, 12, 73])
    pin_map = paragraph(
        f"The pins sit as the LEF abstract ({relative(lef)}) places them. {pin_map_text(macro, places)} The "
        "outputs face the pads, and the inputs enter next to the pre-driver.")
    positions = list_table(["Pin", "Place", "Layer", "x (um)", "y (um)"], pin_position_rows(places))
    figure_table = list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source",
                               "Status"], body + core_body, widths=[24, 16, 7, 7, 7, 5, 8, 13, 13])
    typical = next(corner for corner in config["corner"] if corner["name"] == TYPICAL)
    ip_note_text = paragraph(ip_note(ip_config, IP_CONFIG, "E", corners), "- ", "  ")
    conditions = list_table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ["Supply VDD", f"{min(supplies):g}", f"{typical['vdd']:g}", f"{max(supplies):g}", "V"],
        ["Temperature", f"{min(temperatures):g}", f"{typical['temp']:g}", f"{max(temperatures):g}", "C"],
        ["Reference current IREF, sunk by the IP", "", "100", "", "uA"],
        ["Load, per arm to VDD through a 0.5 nH bond wire", "", "50", "", "ohm"],
        ["Output choke, per arm, Q of 30 at 1 GHz", "", "1", "", "uH"],
        ["Source impedance, per input", "", "50", "", "ohm"],
        ["Output-stage current, trimmed", "", "40", "", "mA"],
        ["EN, driven rail to rail through 1 kohm with 5 ns edges", "0", "", f"{max(supplies):g}", "V"],
    ])

    return f"""pinstack datasheet
==================

.. This file is written by doc/make_datasheet.py. Edit the generator, not this file.

Generated by doc/make_datasheet.py from these signoff runs:

{chr(10).join("- " + line for line in runs)}
{times_note}{gap_lines}
{heading("Description")}
{description}

The IP comes with no RTL and no OpenROAD flow, because it holds no clocked
logic. The trim code is a static pin, and the enable sequencer is a few gates
around RC delays, drawn as transistors and simulated with the analog circuit.

{heading("Block diagram and pins")}
::

{chr(10).join("   " + line for line in diagram.splitlines())}

{pin_table}

{heading("Pin map", "~")}
.. figure:: {PIN_MAP}
   :width: 100%

   The assembled IP with its pins named, drawn by make layout-png from
   {ip_config["library"]["layout"]}.

{pin_map}

The shapes below are the LEF's pin ports, in um from the cell's lower-left
corner.

{positions}

{heading("Operating conditions")}
{conditions}

The outputs are open drains. Each is fed from VDD by its choke, and the
modulator's 50 ohm arms return to VDD, so the terminations carry no DC. The
trim pins and EN take CMOS levels to VDD.

{trim_section(records, corners, procedure)}
{enable_section(table, ip_table, corners, cycle_plot, standby_nodes(RUN, corners, max(supplies)), max(supplies))}
{heading("Electrical characteristics")}
Each row gives the least and greatest value over the corners, and over the
mismatch samples or package cases where the row has them. Typ is the value at
tt, or the median of the values at tt where the row has several. The corners
are tt (3.3 V, 27 C), ss_hot (3.135 V, 85 C), ss_cold (3.135 V, -40 C) and
ff_cold (3.465 V, -40 C), with the resistor and capacitor corners that the PDK
pairs with them. A row's conditions move a corner's supply or temperature
where they say so.

{figure_table}

Notes:

- Every figure comes from transistor-level simulation in ngspice. In the rows
  marked extracted, the drawn layout is extracted with capacitance only and
  with its parallel fingers merged.
{ip_note_text}
- Runs B, C and D simulate the drawn core, the pre-driver and the divider on
  their own, each loaded by the other blocks as schematics.
- Rows marked model come from the Python model.
- The noise figures are estimates from .noise, with the source resistors
  referred to 290 K.
- A stretch row is reported and binds nothing. A pending row is listed in
  signoff/pending and is not met yet. A verdict of OPEN means that everything
  that failed is on that list, and only PASS is signed off.

{heading("Typical performance")}
The plots show each corner of run A without mismatch.

.. figure:: datasheet_gain.png
   :width: 80%

   Differential gain, input pins to load, against frequency.

.. figure:: datasheet_compression.png
   :width: 80%

   Output power and gain against input power at 1 GHz, in 1 dB steps
   through compression, at each corner's trimmed code. The dots mark the
   1-dB compression points.

.. figure:: datasheet_stability.png
   :width: 80%

   K and mu against frequency, in differential and common mode, with the
   nominal package.

.. figure:: datasheet_shares.png
   :width: 80%

   Share of the 1 GHz swing carried by each device of the p arm's stack
   against drive, at 3.465 V. The dotted line marks the step where the gain
   has fallen by 1 dB.

.. figure:: datasheet_trim.png
   :width: 80%

   Output-stage current against trim code at each corner.

.. figure:: core_layout.png
   :width: 100%

   The drawn core.

.. figure:: predriver_layout.png
   :width: 50%

   The drawn pre-driver.

.. figure:: divider_layout.png
   :width: 50%

   The drawn divider.

{package_section(config, table)}
{absmax_section(summary, data, table, ip_table, core_table, corners, max(supplies))}
{model_section(model_rows, run_info["report"], gaps)}
{heading("Deliverables")}
{deliverables(ip_config)}

The GDS, the LEF and the extracted netlist are built from the committed
scripts by make layout and are never committed.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make_datasheet.py")
    parser.add_argument("--allow-missing", default="", metavar="KINDS",
                        help="comma-separated kinds (model, absmax, enable) written as 'not run' instead of failing")
    options = parser.parse_args(argv)
    try:
        gaps = Gaps([kind for kind in options.allow_missing.split(",") if kind])
        text = datasheet(gaps)
    except DatasheetError as problem:
        print(f"make_datasheet: {problem}", file=sys.stderr)
        return 1
    (DOC / "datasheet.rst").write_text(text)
    for kind, message in gaps.found:
        print(f"make_datasheet: not run ({kind}): {message}", file=sys.stderr)
    for path in sorted(DOC.glob("datasheet_*.png")):
        print(f"{relative(path)}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
