#!/usr/bin/env python3
"""pinstack enable_rf: peak device voltages through an EN cycle with the input held at 1-dB compression."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pinstack import deck as deck_text  # noqa: E402
from pinstack import measure  # noqa: E402
from pinstack.deck import simulate  # noqa: E402
from pinstack.measure import MeasureError  # noqa: E402
from pinstack.post import device_peaks, flat_name, read_devices, read_wrdata, real_vector  # noqa: E402

FREQ = 1e9
STEPS = 22
STEP_CYCLES = 20
READ_CYCLES = 10
STEP_AMP = 0.04
STEP_DB = 1.0
TOGGLE_LOW = 100e-9
TOGGLE_HIGH = 1.2e-6
STOP = 2.2e-6
DEVICES = ROOT / "benches" / "stress_devices.txt"


def deck(header, title, params, control, flat):
    # an extracted IP brings its own top level, so the fixture's is left out
    fixture = deck_text.fixture_text("* the top level is the extracted pinstack\n") if flat else deck_text.fixture_text()
    load = (ROOT / "benches" / "load.spice").read_text()
    return deck_text.command_deck(f"pinstack {title}", header, fixture, [load], control, [params])


def probes(devices, flat):
    """Every terminal of the listed devices, under its flat name when the IP is one flat extraction."""
    nodes = sorted({node for terminals in devices.values() for node in terminals if node != "0"})
    return [flat_name(node) for node in nodes] if flat else nodes


def compression_amplitude(folder, header, flat):
    """Generator amplitude at the input's 1-dB compression point, from a sweep in 1 dB steps."""
    params = f".param step_amp={STEP_AMP} step_db={STEP_DB} step_time={STEP_CYCLES / FREQ:.6g} fin={FREQ:.6g}"
    stop = STEPS * STEP_CYCLES / FREQ
    simulate(folder, "sweep", deck(header, "enable_rf sweep", params, [
        "save loadp loadn inp inn",
        f"tran 20p {stop:.6g} 0 20p",
        "let vout = v(loadp) - v(loadn)",
        "let vin = v(inp) - v(inn)",
        "wrdata sweep.txt vout vin",
    ], flat))
    path = folder / "sweep.txt"
    time, vectors = read_wrdata(path, "time")
    figures = measure.compression(time, real_vector(vectors, "vout", path), real_vector(vectors, "vin", path),
                                  FREQ, STEPS, STEP_CYCLES, READ_CYCLES, 0.0)
    return figures["ip1db_dbm"], generator_amplitude(figures["ip1db_dbm"], figures["pin_dbm"], STEP_AMP, STEP_DB)


def generator_amplitude(ip1db_dbm, pin_dbm, step_amp, step_db):
    """Generator amplitude that puts ip1db_dbm on the pins, interpolated between the sweep's steps."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    if pin_dbm.size < 2 or not np.all(np.isfinite(pin_dbm)) or np.any(np.diff(pin_dbm) <= 0):
        raise MeasureError("the sweep's input levels do not rise step by step")
    if not pin_dbm[0] <= ip1db_dbm <= pin_dbm[-1]:
        raise MeasureError(f"{ip1db_dbm:g} dBm lies outside the sweep ({pin_dbm[0]:g} to {pin_dbm[-1]:g} dBm)")
    step = np.interp(ip1db_dbm, pin_dbm, step_db * np.arange(pin_dbm.size))
    return float(step_amp * 10 ** (step / 20))


def main(argv):
    options = argparse.ArgumentParser(description="peak device voltages through an EN cycle at compression")
    options.add_argument("--top", choices=("core", "pinstack"), default="core",
                         help="pinstack when the netlist is the whole IP extracted flat")
    flat = options.parse_args(argv).top == "pinstack"
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    devices = read_devices(DEVICES)
    ip1db, amplitude = compression_amplitude(folder, header, flat)

    nodes = " ".join(probes(devices, flat))
    params = f".param amp={amplitude:.6g} fin={FREQ:.6g} en_toggle1={TOGGLE_LOW:.6g} en_toggle2={TOGGLE_HIGH:.6g}"
    simulate(folder, "cycle", deck(header, "enable_rf cycle", params, [
        f"save {nodes}",
        f"tran 20p {STOP:.6g} 0 20p",
        f"wrdata cycle.txt {nodes}",
    ], flat))
    path = folder / "cycle.txt"
    time, vectors = read_wrdata(path, "time")
    worst = device_peaks(vectors, devices, path, time, time[0], time[-1])
    print(f"ip1db_dbm = {ip1db:.6g}")
    print(f"amp_v = {amplitude:.6g}")
    for quantity in ("vds", "vgs", "vdg", "vbs"):
        value, device = worst[quantity]
        print(f"{quantity}_peak_v = {value:.6g}")
        print(f"enable_rf: {quantity} peak {value:.4f} V on {device}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
