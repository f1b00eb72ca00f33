#!/usr/bin/env python3
"""pinstack rfloop: each arm's Rf-Cfb loop broken between Rf and Cfb, Tian's loop gain in differential and common mode."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pinstack import deck as deck_text  # noqa: E402
from pinstack import post  # noqa: E402
from pinstack.measure import MeasureError  # noqa: E402

# the subcircuit that holds both arms, and its instance path in the bench
TOPS = {"core": "xdut.xcore", "pinstack": "xdut"}
CORE = "core"
ARMS = ("p", "n")
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po(_\w+)?$")
SWEEP = "dec 40 100k 100g"

# acphase of the n arm's injection against the p arm's
MODES = {"dm": 180, "cm": 0}


# Netlist

def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case except for file paths."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not re.match(r"\s*\.(include|lib)\s", line, re.IGNORECASE):
            line = line.lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(re.sub(r"\s*=\s*", "=", line.strip()))
    return lines


def parse(lines):
    """Subcircuit definitions: name -> (ports, [line index])."""
    definitions = {}
    current = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt at '{line}'")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            if words[1] in definitions:
                raise MeasureError(f"subcircuit {words[1]} is defined twice")
            current = words[1]
            definitions[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError("'.ends' without '.subckt'")
            current = None
        elif current is not None:
            definitions[current][1].append(index)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no '.ends'")
    return definitions


def tokens(line):
    """Words of a line, with braced and quoted expressions kept whole."""
    return re.findall(r"""(?:[^\s{'"]+|\{[^}]*\}|'[^']*'|"[^"]*")+""", line)


def instance_parts(line):
    """Name, nodes and model of an X line."""
    words = [word for word in tokens(line) if "=" not in word]
    if len(words) < 3:
        raise MeasureError(f"cannot read the instance '{line}'")
    return words[0], words[1:-1], words[-1]


def resistors(lines, definitions, top=CORE):
    """Every res_high_po under top: definition, line index, instance path and flat terminal nets."""
    if top not in definitions:
        raise MeasureError(f"the netlist defines no subcircuit {top}")
    found = []

    def walk(name, path, nets, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit {name} nests too deep")

        def flat(net):
            if net in nets:
                return nets[net]
            if net in ("0", "gnd"):
                return "0"
            return "_".join(path + [net])

        for index in definitions[name][1]:
            if not lines[index].startswith("x"):
                continue
            instance, nodes, model = instance_parts(lines[index])
            if model in definitions:
                inner = definitions[model][0]
                if len(inner) != len(nodes):
                    raise MeasureError(f"{instance} gives {len(nodes)} nodes to {model}, which has {len(inner)}")
                walk(model, path + [instance], dict(zip(inner, map(flat, nodes))), depth + 1)
            elif RESISTOR.match(model):
                if len(nodes) != 3:
                    raise MeasureError(f"resistor {instance} has {len(nodes)} nodes, expected 3")
                found.append((name, index, path, (flat(nodes[0]), flat(nodes[1]))))

    walk(top, [], {port: port for port in definitions[top][0]}, 0)
    return found


def feedback_resistors(lines, definitions, top=CORE):
    """The one Rf of each arm, between its output net and its feedback net."""
    every = resistors(lines, definitions, top)
    inside = "" if top == CORE else "xcore_"
    matches = {}
    for arm in ARMS:
        output, feedback = f"out{arm}", f"{inside}xarm{arm}_feedback"
        hits = [item for item in every if sorted(item[3]) == sorted((output, feedback))]
        if len(hits) != 1:
            raise MeasureError(f"expected one res_high_po between {output} and {feedback}, found {len(hits)}")
        touching = [item for item in every if feedback in item[3]]
        if len(touching) != 1:
            raise MeasureError(f"{len(touching)} res_high_po touch {feedback}, expected Rf alone")
        definition, index, path, ends = hits[0]
        matches[arm] = (definition, index, path, ends.index(feedback))
    return matches


def placements(lines, definitions, top=CORE):
    """How many times each subcircuit is placed under top."""
    counts = {top: 1}

    def walk(name, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit {name} nests too deep")
        for index in definitions[name][1]:
            if lines[index].startswith("x"):
                model = instance_parts(lines[index])[2]
                if model in definitions:
                    counts[model] = counts.get(model, 0) + 1
                    walk(model, depth + 1)

    walk(top, 0)
    return counts


def break_loops(text, top=CORE):
    """Copy of the netlist with a probe between Rf and the feedback node of each arm.

    The probe is a 0 V source from a new node x to the feedback node and a
    current source into x, and Rf moves onto x. Returns the new netlist and,
    for each arm, the flat names of x and of both sources in the bench.
    """
    lines = logical_lines(text)
    definitions = parse(lines)
    if top not in TOPS:
        raise MeasureError(f"no instance path known for {top}")
    matches = feedback_resistors(lines, definitions, top)

    # A definition shared by both arms gets one probe, reached per arm by its instance path.
    sites = {}
    for arm, (definition, index, path, side) in matches.items():
        sites.setdefault((definition, index, side), []).append((arm, path))
    counts = placements(lines, definitions, top)
    for (definition, _, _), users in sites.items():
        if counts.get(definition, 0) != len(users):
            raise MeasureError(
                f"{definition} holds Rf and is placed {counts.get(definition, 0)} times, "
                f"but {len(users)} of them are arms"
            )

    inserts = {}
    probes = {}
    for number, ((definition, index, side), users) in enumerate(sorted(sites.items())):
        taken = set(definitions[definition][0])
        for body in definitions[definition][1]:
            taken.update(word for word in tokens(lines[body]) if "=" not in word)
        node, source, injector = f"rfloop{number}", f"vrfloop{number}", f"irfloop{number}"
        if taken & {node, source, injector}:
            raise MeasureError(f"{definition} already uses a probe name ({node}, {source}, {injector})")

        words = tokens(lines[index])
        feedback = words[1 + side]
        words[1 + side] = node
        lines[index] = " ".join(words)
        inserts[index] = [f"{source} {node} {feedback} dc 0 ac 0", f"{injector} 0 {node} dc 0 ac 0"]
        for arm, path in users:
            prefix = ".".join([TOPS[top]] + path)
            probes[arm] = {"x": f"{prefix}.{node}", "v": f"v.{prefix}.{source}", "i": f"i.{prefix}.{injector}"}

    # a '.end' would stop the bench inside the netlist
    out = []
    for index, line in enumerate(lines):
        if line.split()[0] != ".end":
            out.append(line)
        out.extend(inserts.get(index, []))
    return "\n".join(out) + "\n", probes


# Bench

def control(probes):
    """Four AC runs: voltage and current injection, in antiphase and in phase."""
    steps = [
        "set wr_singlescale",
        "set wr_vecnames",
        "alter vsourcep acmag=0",
        "alter vsourcen acmag=0",
        "save " + " ".join(f"{probes[arm]['x']} {probes[arm]['v']}#branch" for arm in ARMS),
    ]
    for mode, phase in MODES.items():
        for injection in ("v", "i"):
            other = "i" if injection == "v" else "v"
            for arm in ARMS:
                steps += [
                    f"alter {probes[arm][injection]} acmag=1",
                    f"alter {probes[arm][injection]} acphase={phase if arm == 'n' else 0}",
                    f"alter {probes[arm][other]} acmag=0",
                ]
            steps.append(f"ac {SWEEP}")
            # records are per unit injection, so the antiphase arm is turned back
            for arm in ARMS:
                sign = "-" if arm == "n" and phase == 180 else ""
                steps += [
                    f"let vx_{arm} = {sign}v({probes[arm]['x']})",
                    f"let ix_{arm} = {sign}i({probes[arm]['v']})",
                ]
            steps.append(f"wrdata rfloop_{mode}_{injection}.txt " + " ".join(f"vx_{arm} ix_{arm}" for arm in ARMS))
    return steps


def fixture_text(top=CORE):
    """The fixture; with the whole IP under test its netlist brings the top level itself."""
    if top == "pinstack":
        return deck_text.fixture_text("* the top level is the extracted pinstack\n")
    text = (deck_text.ROOT / "circuits" / "pinstack.spice").read_text()
    if not re.search(r"(?m)^xcore\s.*\score\s*$", text):
        raise MeasureError("the top level places no core as xcore")
    return deck_text.fixture_text(text)


def deck(header, probes, top=CORE):
    return "\n".join([
        "* pinstack rfloop: Rf loop gain of each arm by Tian's method, differential and common mode",
        f'.include "{header}"',
        '.include "rfloop_netlist.spice"',
        fixture_text(top),
        (ROOT / "benches" / "load.spice").read_text(),
        *deck_text.run_params(header),
        (ROOT / "benches" / "trim.spice").read_text(),
        ".control",
        "set num_threads=1",
        *control(probes),
        ".endc",
        ".end",
        "",
    ])


def main(argv):
    options = argparse.ArgumentParser(description="Rf loop gain of each arm")
    options.add_argument("--top", choices=sorted(TOPS), default=CORE,
                         help="the subcircuit under test that holds both arms")
    top = options.parse_args(argv).top
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist, probes = break_loops(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), top)
    (folder / "rfloop_netlist.spice").write_text(netlist)
    (folder / "rfloop.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], probes, top))
    for mode in MODES:
        for injection in ("v", "i"):
            (folder / f"rfloop_{mode}_{injection}.txt").unlink(missing_ok=True)

    done = subprocess.run(["ngspice", "-b", "rfloop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "rfloop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see rfloop.log")
    problems = [line for line in (done.stdout + done.stderr).splitlines()
                if re.match(r"\s*(error|warning: .*(no such|not found|unknown))", line, re.IGNORECASE)]
    if problems:
        raise MeasureError(f"ngspice: {problems[0].strip()}")
    for name in ("trim_code", "trim_error_pct"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", done.stdout)
        if len(found) != 1:
            raise MeasureError(f"ngspice printed {name} {len(found)} times, expected once")
        print(f"{name} = {found[0]}")

    if post.main(["rfloop"]) != 0:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
