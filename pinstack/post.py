"""Post-processing of the ngspice benches: python3 -m pinstack.post BENCH [options]."""

import argparse
import math
import os
import sys

import numpy as np

from pinstack import measure
from pinstack.measure import MeasureError


class UsageError(MeasureError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


# wrdata files

def read_wrdata(path, scale):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    The header names the scale and then every column. A complex vector takes
    two adjacent columns (real, imaginary) under the same name.
    """
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise MeasureError(f"cannot read {path}: {problem.strerror}") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{scale}'")

    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines) - 1} data rows")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        data = parse_rows(path, lines, len(names))

    # ngspice writes the last time point of a transient twice; a repeated
    # scale point keeps its later row.
    repeated = np.append(data[1:, 0] == data[:-1, 0], False)
    data = data[~repeated]

    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasureError(f"{path}: vector '{name}' is written twice")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    scale_values = data[:, 0]
    if np.any(np.diff(scale_values) <= 0):
        raise MeasureError(f"{path}: {scale} is not strictly increasing")
    return scale_values, vectors


def parse_rows(path, lines, width):
    """Slow parse that names the first bad line."""
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not a finite number")
        rows.append(row)
    return np.array(rows).reshape(len(rows), width)


def real_vector(vectors, name, path):
    if name not in vectors:
        raise MeasureError(f"{path}: no column '{name}'")
    if np.iscomplexobj(vectors[name]):
        raise MeasureError(f"{path}: '{name}' is complex, a real vector is expected")
    return vectors[name]


def complex_vector(vectors, name, path):
    if name not in vectors:
        raise MeasureError(f"{path}: no column '{name}'")
    if not np.iscomplexobj(vectors[name]):
        raise MeasureError(f"{path}: '{name}' is real, a complex vector is expected")
    return vectors[name]


def run_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def read_devices(path):
    """One line per device: name drain gate source body (vector names, 0 for ground)."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise MeasureError(f"cannot read {path}: {problem.strerror}") from None

    devices = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.lower().split()
        if len(fields) != 5:
            raise MeasureError(f"{path}:{number}: expected 'name drain gate source body'")
        if fields[0] in devices:
            raise MeasureError(f"{path}:{number}: device '{fields[0]}' is listed twice")
        devices[fields[0]] = fields[1:]
    if not devices:
        raise MeasureError(f"{path} lists no devices")
    return devices


def flat_name(name):
    """A probe's name once the cell under test is one flat extraction: xdut.xcore.n1p is xdut.xcore_n1p."""
    head, _, rest = name.partition(".")
    return f"{head}.{rest.replace('.', '_')}" if rest else name


def node_voltage(vectors, name, path, length):
    if name == "0":
        return np.zeros(length)
    if name not in vectors and flat_name(name) in vectors:
        name = flat_name(name)
    return real_vector(vectors, name, path)


# Benches

def bench_ac(options):
    path = run_path(options.file)
    freq, vectors = read_wrdata(path, "frequency")
    figures = measure.ac_figures(freq, complex_vector(vectors, "gain", path))
    return [
        ("gain_db", figures["gain_db"]),
        ("peak_db", figures["peak_db"]),
        ("flatness_db", figures["flatness_db"]),
        ("f_high_ghz", figures["f_high_hz"] / 1e9),
        ("f_low_mhz", figures["f_low_hz"] / 1e6),
    ]


def bench_sp(options):
    path = run_path(options.file)
    freq, vectors = read_wrdata(path, "frequency")
    s = np.empty((len(freq), 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            s[:, row, column] = complex_vector(vectors, f"s_{row + 1}_{column + 1}", path)
    figures = measure.stability_figures(freq, s)
    return [
        ("k_min", figures["k_min"]),
        ("mu_min", figures["mu_min"]),
        ("k_min_dd", figures["k_min_dd"]),
        ("k_min_cc", figures["k_min_cc"]),
        ("mu_min_dd", figures["mu_min_dd"]),
        ("mu_min_cc", figures["mu_min_cc"]),
        ("k_min_freq_ghz", figures["k_min_freq_hz"] / 1e9),
        ("mu_min_freq_ghz", figures["mu_min_freq_hz"] / 1e9),
    ]


def read_sweep(path, freq, steps, step_cycles, read_cycles, start):
    time, vectors = read_wrdata(path, "time")
    vout = real_vector(vectors, "vout", path)
    vin = real_vector(vectors, "vin", path)
    result = measure.compression(time, vout, vin, freq, steps, step_cycles, read_cycles, start)
    return time, vectors, result


def bench_p1db(options):
    path = run_path(options.file)
    _, _, result = read_sweep(
        path, options.freq, options.steps, options.step_cycles, options.read_cycles, options.start
    )
    options.notes.append(f"p1db: compression at step {result['step'] + 1} of {options.steps}")
    return [
        ("op1db_dbm", result["op1db_dbm"]),
        ("ip1db_dbm", result["ip1db_dbm"]),
        ("gain_ss_db", result["gain_ss_db"]),
    ]


def check_sweeps(options):
    """Each --file of a multi-file sweep needs its own frequency, steps, cycles and start."""
    counts = {
        name: len(getattr(options, name) or [])
        for name in ("file", "freq", "steps", "step_cycles", "read_cycles", "start")
    }
    if counts["file"] == 0 or len(set(counts.values())) != 1:
        raise UsageError(
            "every --file needs its own --freq, --steps, --step-cycles, --read-cycles and --start"
        )


def bench_stress(options):
    check_sweeps(options)
    devices = read_devices(options.devices)
    stack = ("m1p", "m2p", "m3p")
    missing = [name for name in stack if name not in devices]
    if missing:
        raise MeasureError(f"{options.devices}: no device {', '.join(missing)}")

    peaks = {}
    shares = None
    for index, name in enumerate(options.file):
        freq = options.freq[index]
        path = run_path(name)
        time, vectors, result = read_sweep(
            path,
            freq,
            options.steps[index],
            options.step_cycles[index],
            options.read_cycles[index],
            options.start[index],
        )
        options.notes.append(
            f"stress: {name} compresses at step {result['step'] + 1} of {options.steps[index]}"
        )
        nodes = {}
        for device, terminals in devices.items():
            drain, gate, source, body = (
                node_voltage(vectors, terminal, path, len(time)) for terminal in terminals
            )
            nodes[device] = (drain, source)
            peaks[(device, name)] = measure.terminal_peaks(
                time, drain, gate, source, body, result["sweep_start"], result["step_stop"]
            )

        if math.isclose(freq, 1e9, rel_tol=1e-9):
            if shares is not None:
                raise UsageError("more than one file is driven at 1 GHz")
            shares = measure.swing_shares(
                time,
                [nodes[device][0] - nodes[device][1] for device in stack],
                freq,
                result["step_stop"],
                options.read_cycles[index],
            )
    if shares is None:
        raise UsageError("no file is driven at 1 GHz, so the swing shares are undefined")

    worst = measure.largest(peaks)
    figures = []
    for quantity in ("vds", "vgs", "vdg", "vbs"):
        value, (device, name) = worst[quantity]
        options.notes.append(f"stress: {quantity} peak {value:.4f} V on {device} in {name}")
        figures.append((f"{quantity}_peak_v", value))
    for position, share in enumerate(shares, start=1):
        figures.append((f"share_m{position}", share))
    return figures


def frequency_label(freq):
    """A figure-name label for a drive frequency: 1e9 gives 1ghz, 50e6 gives 50mhz."""
    for scale, unit in ((1e9, "ghz"), (1e6, "mhz"), (1e3, "khz"), (1.0, "hz")):
        if freq >= scale:
            return f"{freq / scale:.6g}".replace(".", "p") + unit
    raise UsageError(f"drive frequency {freq:g} Hz is below 1 Hz")


def bench_absmax(options):
    check_sweeps(options)
    labels = [frequency_label(freq) for freq in options.freq]
    if len(set(labels)) != len(labels):
        raise UsageError("two files are driven at the same frequency")
    devices = read_devices(options.devices)

    figures = []
    for index, name in enumerate(options.file):
        freq, steps, label = options.freq[index], options.steps[index], labels[index]
        path = run_path(name)
        time, vectors, result = read_sweep(
            path,
            freq,
            steps,
            options.step_cycles[index],
            options.read_cycles[index],
            options.start[index],
        )
        options.notes.append(f"absmax: {label} compresses at step {result['step'] + 1} of {steps}")

        # Refuse a sweep that stops short, because a level it does not reach
        # may lie just beyond its end.
        past = float(result["pin_dbm"][-1] - result["ip1db_dbm"])
        if past < options.past_db:
            raise MeasureError(
                f"{name}: the last step lies {past:.2f} dB past compression, "
                f"{options.past_db:g} dB are needed; add steps"
            )

        edges = measure.step_edges(freq, steps, options.step_cycles[index], options.start[index])
        peaks = {}
        for device, terminals in devices.items():
            drain, gate, source, body = (
                node_voltage(vectors, terminal, path, len(time)) for terminal in terminals
            )
            for quantity, values in measure.step_peaks(time, drain, gate, source, body, edges).items():
                peaks[(device, quantity)] = values

        found = measure.first_reaching(result["pin_dbm"], peaks, options.limit)
        device, quantity = found["peak_label"]
        options.notes.append(
            f"absmax: {label} largest peak {found['peak_v']:.4f} V on {device} {quantity} "
            f"at step {found['peak_step'] + 1} of {steps}"
        )
        figures.append((f"ip1db_{label}_dbm", result["ip1db_dbm"]))
        figures.append((f"past_{label}_db", past))
        figures.append((f"reached_{label}", 1.0 if found["reached"] else 0.0))
        if found["reached"]:
            device, quantity = found["label"]
            options.notes.append(
                f"absmax: {label} reaches {options.limit:g} V on {device} {quantity} "
                f"at step {found['step'] + 1} of {steps}"
            )
            figures.append((f"level_{label}_dbm", found["level_dbm"]))
            figures.append((f"margin_{label}_db", found["level_dbm"] - result["ip1db_dbm"]))
        else:
            options.notes.append(f"absmax: {label} stays below {options.limit:g} V over the sweep")
        figures.append((f"peak_{label}_v", found["peak_v"]))
        figures.append((f"peak_level_{label}_dbm", found["peak_level_dbm"]))
    return figures


def bench_tone(options):
    path = run_path(options.file)
    time, vectors = read_wrdata(path, "time")
    figures = measure.tone_figures(
        time,
        real_vector(vectors, "vout", path),
        real_vector(vectors, "vin", path),
        options.freq,
        options.read_cycles,
    )
    return [("gain_db", figures["gain_db"]), ("vout_dbm", figures["vout_dbm"])]


def bench_power(options):
    path = run_path(options.file)
    time, vectors = read_wrdata(path, "time")
    power = real_vector(vectors, "psupply", path)
    idle = measure.window_mean(time, power, *options.idle)
    drive = measure.window_mean(time, power, *options.drive)
    # A sign slip in psupply would pass any upper limit, so refuse it here.
    if idle <= 0 or drive <= 0:
        raise MeasureError(
            f"mean supply power is not positive (idle {idle:g} W, drive {drive:g} W); "
            "check the sign of psupply"
        )
    return [
        ("idle_mw", idle * 1e3),
        ("drive_mw", drive * 1e3),
        ("supply_mw", max(idle, drive) * 1e3),
    ]


def device_peaks(vectors, devices, path, time, t_start, t_stop):
    """Largest |VDS|, |VGS|, |VDG| and |VBS| of every listed device in the window, with the device that set each."""
    peaks = {}
    for device, terminals in devices.items():
        drain, gate, source, body = (
            node_voltage(vectors, terminal, path, len(time)) for terminal in terminals
        )
        peaks[device] = measure.terminal_peaks(time, drain, gate, source, body, t_start, t_stop)
    return measure.largest(peaks)


def peak_figures(options, worst, label=""):
    figures = []
    for quantity in ("vds", "vgs", "vdg", "vbs"):
        value, device = worst[quantity]
        options.notes.append(f"{options.bench}{label}: {quantity} peak {value:.4f} V on {device}")
        figures.append((f"{quantity}_peak_v", value))
    return figures


def bench_peaks(options):
    path = run_path(options.file)
    time, vectors = read_wrdata(path, "time")
    worst = device_peaks(vectors, read_devices(options.devices), path, time, time[0], time[-1])
    return peak_figures(options, worst)


def bench_enable(options):
    path = run_path(options.file)
    time, vectors = read_wrdata(path, "time")
    supply = real_vector(vectors, "supply", path)
    stage = real_vector(vectors, "stage", path)
    if not time[0] < options.fall < options.rise < time[-1]:
        raise MeasureError(f"{path}: EN edges {options.fall:g} s and {options.rise:g} s are not inside the record")

    # standby from the end of the low period, turn-off judged on the low period alone
    standby = measure.window_mean(time, supply, options.rise - options.window, options.rise)
    if not 0 < standby < 0.02 * supply[0]:
        raise MeasureError(f"{path}: the supply has not fallen to a standby level by EN rising "
                           f"({standby * 1e3:.4g} mA against {supply[0] * 1e3:.4g} mA before EN fell)")
    low = time <= options.rise
    turn_off = measure.settling_time(time[low], supply[low], standby, 0.1 * standby, options.fall,
                                     options.window)

    # the run starts from the trimmed operating point
    trimmed = stage[0]
    if not trimmed > 0:
        raise MeasureError(f"{path}: no stage current at the start")
    turn_on = measure.settling_time(time, stage, trimmed, 0.01 * trimmed, options.rise, options.hold)

    worst = device_peaks(vectors, read_devices(options.devices), path, time, time[0], time[-1])
    return [
        ("standby_ma", standby * 1e3),
        ("turn_off_us", turn_off * 1e6),
        ("turn_on_current_us", turn_on * 1e6),
    ] + peak_figures(options, worst)


def bench_enable_tone(options):
    path = run_path(options.file)
    time, vectors = read_wrdata(path, "time")
    vout = real_vector(vectors, "vout", path)
    vin = real_vector(vectors, "vin", path)
    stage = real_vector(vectors, "stage", path)
    trimmed = real_vector(vectors, "trimmed", path)
    if np.ptp(trimmed) > 1e-9 * abs(trimmed[0]) or not trimmed[0] > 0:
        raise MeasureError(f"{path}: the trimmed stage current is not one positive value")
    trimmed = float(trimmed[0])
    if not time[0] < options.rise < time[-1]:
        raise MeasureError(f"{path}: EN rising at {options.rise:g} s is not inside the record")

    # one window of whole cycles at a time, from EN rising to the end
    period = options.cycles / options.freq
    count = int((time[-1] - options.rise) / period * (1 + 1e-9))
    if count < options.final + 2:
        raise MeasureError(f"{path}: {count} windows after EN rising, too few to judge settling")
    ends, current = measure.window_means(time, stage, options.rise, period, count)
    ends, gain = measure.gain_envelope(time, vout, vin, options.freq, options.cycles, options.rise, count)
    final_gain = float(np.mean(gain[-options.final:]))

    hold = options.final * period
    turn_on_current = measure.settling_time(ends, current, trimmed, 0.01 * trimmed, options.rise, hold)
    turn_on_gain = measure.settling_time(ends, gain, final_gain, 0.5, options.rise, hold)
    return [
        ("turn_on_us", max(turn_on_current, turn_on_gain) * 1e6),
        ("turn_on_current_us", turn_on_current * 1e6),
        ("turn_on_gain_us", turn_on_gain * 1e6),
        ("gain_final_db", final_gain),
        ("stage_trimmed_ma", trimmed * 1e3),
    ]


def bench_standby(options):
    path = run_path(options.file)
    time, vectors = read_wrdata(path, "time")
    supply = real_vector(vectors, "supply", path)
    start = options.fall + options.settle
    if not time[0] < start < time[-1] - options.window:
        raise MeasureError(f"{path}: standby from {start:g} s leaves no window before the record ends")
    standby = measure.window_mean(time, supply, time[-1] - options.window, time[-1])
    figures = [("standby_ma", standby * 1e3)]

    # where the floating inner nodes end up, and how far they still move in the last window
    for node in options.node:
        voltage = node_voltage(vectors, node, path, len(time))
        end = float(voltage[-1])
        drift = end - float(np.interp(time[-1] - options.window, time, voltage))
        label = node.split(".")[-1]
        figures += [(f"{label}_end_v", end), (f"{label}_drift_mv", drift * 1e3)]

    worst = device_peaks(vectors, read_devices(options.devices), path, time, start, time[-1])
    return figures + peak_figures(options, worst, " in standby")


def bench_noise(options):
    path = run_path(options.file)
    freq, vectors = read_wrdata(path, "frequency")
    temperature = options.temp
    if temperature is None:
        text = os.environ.get("SIGNOFF_TEMP")
        if text is None:
            raise MeasureError("no circuit temperature: give --temp or set SIGNOFF_TEMP")
        try:
            temperature = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_TEMP '{text}' is not a number") from None
    total = real_vector(vectors, "onoise_spectrum", path)
    sources = [real_vector(vectors, name.lower(), path) for name in options.source]
    figure = measure.noise_figure_db(freq, total, sources, temperature, options.at)
    return [("nf_db", figure)]


def bench_loop(options):
    path = run_path(options.file)
    freq, vectors = read_wrdata(path, "frequency")
    figures = measure.loop_figures(freq, complex_vector(vectors, "t", path))
    return [
        ("pm_deg", figures["pm_deg"]),
        ("ugf_mhz", figures["ugf_hz"] / 1e6),
        ("dc_gain_db", figures["dc_gain_db"]),
    ]


def bench_rfloop(options):
    figures = {}
    worst = []
    for mode in options.mode or ("dm", "cm"):
        records = {}
        for injection in ("v", "i"):
            path = run_path(f"{options.prefix}_{mode}_{injection}.txt")
            records[injection] = (path, *read_wrdata(path, "frequency"))
        (path_v, freq, vectors_v), (path_i, freq_i, vectors_i) = records["v"], records["i"]
        if freq.shape != freq_i.shape or not np.allclose(freq, freq_i, rtol=1e-6):
            raise MeasureError(f"{path_v} and {path_i} are not on the same frequencies")

        margins = []
        for arm in options.arm or ("p", "n"):
            loop_gain = measure.tian_loop_gain(
                complex_vector(vectors_v, f"vx_{arm}", path_v),
                complex_vector(vectors_v, f"ix_{arm}", path_v),
                complex_vector(vectors_i, f"vx_{arm}", path_i),
                complex_vector(vectors_i, f"ix_{arm}", path_i),
            )
            result = measure.loop_margins(freq, loop_gain, ac_coupled=True)
            for where, margin in result["crossings"]:
                options.notes.append(
                    f"rfloop: {mode} arm {arm} crosses unity at {where / 1e6:.4g} MHz, margin {margin:.2f} deg"
                )
            margins.append(result)
        # the arm with the smaller margin stands for the mode
        result = min(margins, key=lambda item: item["pm_deg"])
        figures[f"pm_{mode}_deg"] = result["pm_deg"]
        figures[f"ugf_{mode}_ghz"] = result["ugf_hz"] / 1e9
        figures[f"peak_{mode}_db"] = result["peak_db"]
        worst.append(result["pm_deg"])
    return [("pm_deg", min(worst))] + list(figures.items())


# Command line

def checked(convert, kind, test, complaint):
    """An argparse type that converts, then refuses values that fail the test."""

    def parse(text):
        try:
            value = convert(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not {kind}") from None
        if not test(value):
            raise argparse.ArgumentTypeError(f"'{text}' {complaint}")
        return value

    return parse


positive_float = checked(float, "a number", lambda value: math.isfinite(value) and value > 0, "must be positive")
count = checked(int, "a whole number", lambda value: value >= 1, "must be at least 1")
finite_float = checked(float, "a number", math.isfinite, "is not finite")


def add_sweep_options(parser):
    """One --file with its own frequency, steps, cycles and start for each drive of a sweep."""
    parser.add_argument("--file", action="append")
    parser.add_argument("--freq", type=positive_float, action="append")
    parser.add_argument("--steps", type=count, action="append")
    parser.add_argument("--step-cycles", type=count, action="append")
    parser.add_argument("--read-cycles", type=count, action="append")
    parser.add_argument("--start", type=finite_float, action="append")


def build_parser():
    parser = Parser(prog="python3 -m pinstack.post")
    benches = parser.add_subparsers(dest="bench", metavar="BENCH", required=True)

    ac = benches.add_parser("ac")
    ac.add_argument("--file", default="ac.txt")
    ac.set_defaults(handler=bench_ac)

    sp = benches.add_parser("sp")
    sp.add_argument("--file", default="sp.txt")
    sp.set_defaults(handler=bench_sp)

    p1db = benches.add_parser("p1db")
    p1db.add_argument("--file", default="p1db.txt")
    p1db.add_argument("--freq", type=positive_float, required=True)
    p1db.add_argument("--steps", type=count, required=True)
    p1db.add_argument("--step-cycles", type=count, required=True)
    p1db.add_argument("--read-cycles", type=count, required=True)
    p1db.add_argument("--start", type=finite_float, required=True)
    p1db.set_defaults(handler=bench_p1db)

    stress = benches.add_parser("stress")
    add_sweep_options(stress)
    stress.add_argument("--devices", required=True)
    stress.set_defaults(handler=bench_stress)

    absmax = benches.add_parser("absmax")
    add_sweep_options(absmax)
    absmax.add_argument("--devices", required=True)
    absmax.add_argument("--limit", type=positive_float, default=1.8)
    absmax.add_argument("--past-db", type=positive_float, required=True)
    absmax.set_defaults(handler=bench_absmax)

    tone = benches.add_parser("tone")
    tone.add_argument("--file", default="tone.txt")
    tone.add_argument("--freq", type=positive_float, required=True)
    tone.add_argument("--read-cycles", type=count, required=True)
    tone.set_defaults(handler=bench_tone)

    power = benches.add_parser("power")
    power.add_argument("--file", default="power.txt")
    power.add_argument("--idle", type=finite_float, nargs=2, required=True, metavar=("T1", "T2"))
    power.add_argument("--drive", type=finite_float, nargs=2, required=True, metavar=("T3", "T4"))
    power.set_defaults(handler=bench_power)

    peaks = benches.add_parser("peaks")
    peaks.add_argument("--file", required=True)
    peaks.add_argument("--devices", required=True)
    peaks.set_defaults(handler=bench_peaks)

    enable = benches.add_parser("enable")
    enable.add_argument("--file", default="enable.txt")
    enable.add_argument("--devices", required=True)
    enable.add_argument("--fall", type=positive_float, required=True)
    enable.add_argument("--rise", type=positive_float, required=True)
    enable.add_argument("--window", type=positive_float, default=100e-9)
    enable.add_argument("--hold", type=positive_float, default=200e-9)
    enable.set_defaults(handler=bench_enable)

    enable_tone = benches.add_parser("enable_tone")
    enable_tone.add_argument("--file", default="enable_tone.txt")
    enable_tone.add_argument("--rise", type=positive_float, required=True)
    enable_tone.add_argument("--freq", type=positive_float, required=True)
    enable_tone.add_argument("--cycles", type=count, required=True)
    enable_tone.add_argument("--final", type=count, required=True)
    enable_tone.set_defaults(handler=bench_enable_tone)

    standby = benches.add_parser("standby")
    standby.add_argument("--file", default="standby.txt")
    standby.add_argument("--devices", required=True)
    standby.add_argument("--fall", type=positive_float, required=True)
    standby.add_argument("--settle", type=positive_float, required=True)
    standby.add_argument("--window", type=positive_float, required=True)
    standby.add_argument("--node", action="append", default=[])
    standby.set_defaults(handler=bench_standby)

    noise = benches.add_parser("noise")
    noise.add_argument("--file", default="noise.txt")
    noise.add_argument("--source", action="append", required=True)
    noise.add_argument("--at", type=positive_float, default=1e9)
    noise.add_argument("--temp", type=finite_float)
    noise.set_defaults(handler=bench_noise)

    loop = benches.add_parser("loop")
    loop.add_argument("--file", default="loop.txt")
    loop.set_defaults(handler=bench_loop)

    rfloop = benches.add_parser("rfloop")
    rfloop.add_argument("--prefix", default="rfloop")
    rfloop.add_argument("--mode", action="append", choices=("dm", "cm"))
    rfloop.add_argument("--arm", action="append", choices=("p", "n"))
    rfloop.set_defaults(handler=bench_rfloop)

    return parser


def main(argv=None):
    try:
        options = build_parser().parse_args(argv)
        options.notes = []
        figures = options.handler(options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    # Notes go to the log only once every figure is known, so that a failing
    # run's stderr starts with its error line.
    for note in options.notes:
        print(note, file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
