"""Deck text and ngspice runs shared by the command benches."""

import os
import re
import subprocess
from pathlib import Path

from pinstack.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def fixture_text(top=None, placement=None):
    """The shared fixture with the top level written in, or another top and its placement."""
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    if top is None:
        top = (ROOT / "circuits" / "pinstack.spice").read_text()
    fixture, count = re.subn(r"(?m)^\.include\s+\S*pinstack\.spice\s*$", lambda _: top, fixture)
    if count != 1:
        raise MeasureError("the fixture does not include the top level")
    if placement is not None:
        fixture, count = re.subn(r"(?m)^xdut\s.*\spinstack\s*$", lambda _: placement, fixture)
        if count != 1:
            raise MeasureError("the fixture places no pinstack as xdut")
    return fixture


def run_params(header):
    """The header's own .param lines, repeated after the fixture so that the run's values beat its defaults."""
    lines = [line.strip() for line in Path(header).read_text().splitlines()]
    return [line for line in lines if re.match(r"\.param\s", line, re.IGNORECASE)]


def command_deck(title, header, fixture, extra, control, params=()):
    """A command bench's deck: the run's header and netlist, the fixture, the trim search and a control block.

    extra comes before the run's own parameters and params after them, so that params win.
    """
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        fixture,
        *extra,
        *run_params(header),
        *params,
        (ROOT / "benches" / "trim.spice").read_text(),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, text):
    """Runs one deck in folder; any error, unknown name or stalled step voids it."""
    (folder / f"{name}.sp").write_text(text)
    for stale in folder.glob(f"{name}*.txt"):
        stale.unlink()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {name}; see {name}.log")
    problems = [line for line in log.splitlines()
                if re.match(r"\s*(error|warning: .*(no such|not found|unknown))|.*[Tt]imestep too small", line,
                            re.IGNORECASE)]
    if problems:
        raise MeasureError(f"ngspice on {name}: {problems[0].strip()}")
    return log
