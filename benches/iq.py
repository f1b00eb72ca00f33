#!/usr/bin/env python3
"""pinstack iq: output-stage current at mid-scale and after the trim search, from a power-up transient."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pinstack import measure  # noqa: E402
from pinstack.measure import MeasureError  # noqa: E402
from pinstack.post import read_wrdata  # noqa: E402

TARGET = 40e-3
RAMP = 2e-6
HOLD = 3e-6
DWELL = 0.5e-6
SETTLE = 0.3e-6
EDGE = 1e-9
MID_SCALE = 8


def code_start(code):
    return HOLD + code * DWELL


def bit_wave(bit, vdd):
    """Trim pin drive for one bit: code 8 during the ramp and hold, then codes 0 to 15 in turn."""
    points = [(0.0, 0.0), (RAMP, vdd * (MID_SCALE >> bit & 1))]
    level = MID_SCALE >> bit & 1
    for code in range(16):
        new = code >> bit & 1
        start = code_start(code)
        points += [(start, vdd * level), (start + EDGE, vdd * new)]
        level = new
    points.append((code_start(16), vdd * level))
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def bench_text(vdd):
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    top = (ROOT / "circuits" / "pinstack.spice").read_text()
    fixture = re.sub(r"(?m)^\.include\s+\S*pinstack\.spice\s*$", lambda _: top, fixture)
    fixture, count = re.subn(r"(?m)^etrim(\d) trimdrive\1 0 board 0 \S+$",
                             lambda match: f"vtrim{match[1]} trimdrive{match[1]} 0 {bit_wave(int(match[1]), vdd)}",
                             fixture)
    if count != 4:
        raise MeasureError(f"the fixture has {count} trim drivers where 4 were expected")
    load = (ROOT / "benches" / "load.spice").read_text()
    return fixture + "\n" + load + "\n.param vstart=0 tramp=2u\n"


def reduction(time, current):
    """Current at the end of the power-up hold, mean current of every code, and the code nearest the target.

    The untrimmed figure is the mid-scale code's own step in the sweep, not the hold: at ss_hot
    the bias is still rising by about 1 % per 100 ns at the end of the hold, because the
    pre-driver's input gates follow vcm through 20 kohm.
    """
    powerup = measure.window_mean(time, current, HOLD - (DWELL - SETTLE), HOLD)
    by_code = {code: measure.window_mean(time, current, code_start(code) + SETTLE, code_start(code + 1))
               for code in range(16)}
    return powerup, by_code, measure.best_code(by_code, TARGET)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = code_start(16)
    deck = "\n".join([
        "* pinstack iq trim search",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        bench_text(vdd),
        ".control",
        "save vchokep#branch vchoken#branch",
        f"tran 2n {stop:.6g} 0 2n",
        "let iq = i(vchokep) + i(vchoken)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata iq.txt iq",
        ".endc",
        ".end",
        "",
    ])
    (folder / "iq.sp").write_text(deck)
    (folder / "iq.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "iq.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "iq.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see iq.log")
    problems = [line for line in done.stdout.splitlines() if re.match(r"\s*(Error|error:)|.*[Tt]imestep too small", line)]
    if problems:
        raise MeasureError(f"ngspice: {problems[0].strip()}")

    time, vectors = read_wrdata(folder / "iq.txt", "time")
    if "iq" not in vectors:
        raise MeasureError("iq.txt holds no vector iq")
    powerup, by_code, best = reduction(time, vectors["iq"])
    untrimmed = by_code[MID_SCALE]
    print(f"iq_powerup_ma = {powerup * 1e3:.6g}")
    print(f"iq_untrimmed_ma = {untrimmed * 1e3:.6g}")
    print(f"untrimmed_error_pct = {measure.error_pct(untrimmed, TARGET):.6g}")
    print(f"trim_code = {best}")
    print(f"iq_trimmed_ma = {by_code[best] * 1e3:.6g}")
    print(f"trimmed_error_pct = {measure.error_pct(by_code[best], TARGET):.6g}")
    for code, value in by_code.items():
        print(f"code {code:2d}: {value * 1e3:.4f} mA", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
