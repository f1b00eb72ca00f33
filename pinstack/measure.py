"""Figures of merit computed from sampled bench data."""

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

LOAD_OHM = 100.0
POINTS_PER_CYCLE = 128
MIN_SAMPLES_PER_CYCLE = 10

# ngspice prints 9 significant digits, so a window edge that lands on the
# first or last time point may miss it by a rounding step. Edges within this
# fraction of the record length are clamped instead of rejected.
EDGE_TOLERANCE = 1e-6


class MeasureError(ValueError):
    pass


def db20(value):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(value))


def dbm(amplitude, load_ohm=LOAD_OHM):
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.abs(amplitude) ** 2 / (2.0 * load_ohm) / 1e-3)


def _require_finite(label, *values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{label} is not a finite number")


def _require_increasing(label, scale, minimum=2):
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or scale.size < minimum:
        raise MeasureError(f"{label} needs at least {minimum} points")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{label} is not strictly increasing")
    return scale


def _clamp_window(time, t_start, t_stop, label="window"):
    if not t_stop > t_start:
        raise MeasureError(f"{label} {t_start:g} s to {t_stop:g} s is empty")
    slack = EDGE_TOLERANCE * (time[-1] - time[0])
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise MeasureError(
            f"{label} {t_start:g} s to {t_stop:g} s lies outside the record "
            f"({time[0]:g} s to {time[-1]:g} s)"
        )
    return max(t_start, time[0]), min(t_stop, time[-1])


def interp_log(freq, values, at):
    freq = _require_increasing("frequency", freq)
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive for log interpolation")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({freq[0]:g} Hz to {freq[-1]:g} Hz)")
    return float(np.interp(np.log10(at), np.log10(freq), values))


def _cross_log(freq_a, freq_b, value_a, value_b, level):
    fraction = (level - value_a) / (value_b - value_a)
    log_f = np.log10(freq_a) + fraction * (np.log10(freq_b) - np.log10(freq_a))
    return float(10.0**log_f)


# Frequency response

def ac_figures(freq, gain, at_hz=1e9):
    freq = _require_increasing("frequency", freq)
    gain_db = db20(gain)
    _require_finite("gain", gain_db)

    peak = int(np.argmax(gain_db))
    peak_db = float(gain_db[peak])
    level = peak_db - 3.0

    above = np.nonzero(gain_db[peak:] < level)[0]
    if above.size == 0:
        raise MeasureError("gain never falls 3 dB below the peak above the peak frequency")
    upper = peak + int(above[0])
    f_high = _cross_log(freq[upper - 1], freq[upper], gain_db[upper - 1], gain_db[upper], level)

    below = np.nonzero(gain_db[: peak + 1] < level)[0]
    if below.size == 0:
        raise MeasureError("gain never falls 3 dB below the peak below the peak frequency")
    lower = int(below[-1])
    f_low = _cross_log(freq[lower], freq[lower + 1], gain_db[lower], gain_db[lower + 1], level)

    gain_at = interp_log(freq, gain_db, at_hz)
    return {
        "gain_db": gain_at,
        "peak_db": peak_db,
        "flatness_db": peak_db - gain_at,
        "f_high_hz": f_high,
        "f_low_hz": f_low,
    }


def loop_figures(freq, loop_gain):
    freq = _require_increasing("frequency", freq)
    _require_finite("loop gain", loop_gain)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # A loop measured with the opposite sign convention starts near 180 deg
    # and would give a margin that is off by half a turn.
    if abs(phase[0]) > 90.0:
        raise MeasureError(
            f"loop gain phase at the lowest frequency is {phase[0]:.1f} deg, "
            "expected near 0 deg for negative feedback"
        )
    if not np.any(magnitude > 1.0):
        raise MeasureError("loop gain magnitude never exceeds 1")
    falls = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if falls.size == 0:
        raise MeasureError("loop gain magnitude never falls through 1")
    index = int(falls[0])

    log_mag = np.log10(magnitude)
    ugf = _cross_log(freq[index], freq[index + 1], log_mag[index], log_mag[index + 1], 0.0)
    phase_at_ugf = np.interp(
        np.log10(ugf), np.log10(freq[index : index + 2]), phase[index : index + 2]
    )
    return {
        "pm_deg": float(180.0 + phase_at_ugf),
        "ugf_hz": ugf,
        "dc_gain_db": float(db20(loop_gain[0])),
    }


def tian_loop_gain(vx_voltage, ix_voltage, vx_current, ix_current):
    """Loop gain at a break from a voltage and a current injection (Tian's method).

    The probe is a voltage source with its positive node at x and a current
    source into x. vx and ix are v(x) and the source's branch current, first
    with 1 V from the voltage source alone, then with 1 A from the current
    source alone. Negative feedback gives a positive loop gain.
    """
    vx_voltage, ix_voltage, vx_current, ix_current = (
        np.asarray(vector, dtype=complex)
        for vector in (vx_voltage, ix_voltage, vx_current, ix_current)
    )
    if not vx_voltage.shape == ix_voltage.shape == vx_current.shape == ix_current.shape:
        raise MeasureError("the four injection records differ in length")
    _require_finite("injection record", vx_voltage, ix_voltage, vx_current, ix_current)
    determinant = 2.0 * (ix_voltage * vx_current - vx_voltage * ix_current) + vx_voltage + ix_current
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = determinant / (1.0 - determinant)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the injection records give no finite loop gain")
    return loop_gain


def loop_margins(freq, loop_gain, ac_coupled=False):
    """Phase margin at every unity crossing of a loop gain that may be band-pass.

    The phase is referred to its value where the gain peaks, which must be
    near 0 deg for negative feedback. The margin at a crossing is
    180 deg less the phase's distance from that reference. An AC-coupled
    loop must start below unity, so that its lower crossing is in the sweep.
    """
    freq = _require_increasing("frequency", freq)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != freq.shape:
        raise MeasureError("loop gain and frequency differ in length")
    _require_finite("loop gain", loop_gain)
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain is zero at some frequency")

    magnitude = np.abs(loop_gain)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1.0:
        raise MeasureError(f"loop gain magnitude never exceeds 1 (largest {magnitude[peak]:.3g})")
    if ac_coupled and magnitude[0] >= 1.0:
        raise MeasureError(
            f"loop gain is already {magnitude[0]:.3g} at {freq[0]:g} Hz, the bottom of the sweep"
        )
    if magnitude[-1] >= 1.0:
        raise MeasureError(
            f"loop gain is still {magnitude[-1]:.3g} at {freq[-1]:g} Hz, the top of the sweep"
        )

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round(phase[peak] / 360.0)
    if abs(phase[peak]) > 90.0:
        raise MeasureError(
            f"loop gain phase at its peak ({freq[peak]:g} Hz) is {phase[peak]:.1f} deg, "
            "expected near 0 deg for negative feedback"
        )

    log_mag = np.log10(magnitude)
    above = log_mag > 0
    crossings = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        where = _cross_log(freq[index], freq[index + 1], log_mag[index], log_mag[index + 1], 0.0)
        at = np.interp(np.log10(where), np.log10(freq[index : index + 2]), phase[index : index + 2])
        crossings.append((where, float(180.0 - abs(at))))

    upper_hz, upper_margin = crossings[-1]
    return {
        "pm_deg": min(margin for _, margin in crossings),
        "ugf_hz": upper_hz,
        "pm_upper_deg": upper_margin,
        "peak_db": float(db20(magnitude[peak])),
        "peak_hz": float(freq[peak]),
        "crossings": crossings,
    }


# Stability

def rollett_k(s):
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (
            2 * np.abs(s12 * s21)
        )


def mu_load(s):
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def mixed_mode(freq, s):
    """Split a 4-port (inp, inn, outp, outn) into its Sdd and Scc 2-ports."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4) or s.shape[0] != len(freq):
        raise MeasureError("S-parameters must be a frequency x 4 x 4 array")
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    # scikit-rf pairs ports (0, 1) and (2, 3) and orders the result d1 d2 c1 c2
    network.se2gmm(p=2)
    return network.s[:, 0:2, 0:2], network.s[:, 2:4, 2:4]


def stability_figures(freq, s):
    freq = _require_increasing("frequency", freq, minimum=1)
    _require_finite("S-parameters", s)
    sdd, scc = mixed_mode(freq, s)

    figures = {}
    overall = {}
    for name, function in (("k", rollett_k), ("mu", mu_load)):
        candidates = []
        for mode, two_port in (("dd", sdd), ("cc", scc)):
            values = function(two_port)
            if np.any(np.isnan(values)):
                raise MeasureError(f"{name} of S{mode} is undefined at some frequency")
            index = int(np.argmin(values))
            figures[f"{name}_min_{mode}"] = float(values[index])
            candidates.append((values[index], freq[index]))
        value, where = min(candidates, key=lambda pair: pair[0])
        overall[f"{name}_min"] = float(value)
        overall[f"{name}_min_freq_hz"] = float(where)
    figures.update(overall)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite (S12 * S21 is zero everywhere)")
    return figures


# Periodic signals

def fundamental(time, value, freq, t_stop, cycles):
    """Complex peak amplitude at freq over the whole cycles that end at t_stop."""
    time = _require_increasing("time", time)
    if cycles < 1:
        raise MeasureError("at least one cycle must be read")
    t_start, t_stop = t_stop - cycles / freq, t_stop
    low, high = _clamp_window(time, t_start, t_stop, "read window")
    inside = np.count_nonzero((time >= low) & (time <= high))
    if inside < MIN_SAMPLES_PER_CYCLE * cycles:
        raise MeasureError(
            f"read window ending at {t_stop:g} s holds {inside} samples for {cycles} cycles; "
            f"at least {MIN_SAMPLES_PER_CYCLE} a cycle are needed"
        )

    # A cubic spline through the window (and the samples just outside it)
    # keeps the amplitude error of the uneven time steps well below that of
    # linear interpolation.
    first = max(int(np.searchsorted(time, low)) - 1, 0)
    last = min(int(np.searchsorted(time, high, side="right")) + 1, len(time))
    spline = CubicSpline(time[first:last], np.asarray(value, dtype=float)[first:last])
    count = POINTS_PER_CYCLE * int(cycles)
    grid = t_start + np.arange(count) * (cycles / freq) / count
    samples = spline(np.clip(grid, time[first], time[last - 1]))
    _require_finite("signal", samples)
    basis = np.exp(-2j * np.pi * cycles * np.arange(count) / count)
    return complex(2.0 / count * np.sum(samples * basis))


def step_edges(freq, steps, step_cycles, start):
    if steps < 2:
        raise MeasureError("a power sweep needs at least two steps")
    if step_cycles < 1:
        raise MeasureError("a step must last at least one cycle")
    period = 1.0 / freq
    return start + np.arange(steps + 1) * step_cycles * period


def compression(time, vout, vin, freq, steps, step_cycles, read_cycles, start):
    if read_cycles > step_cycles:
        raise MeasureError("read cycles exceed the step length")
    time = _require_increasing("time", time)
    edges = step_edges(freq, steps, step_cycles, start)
    _clamp_window(time, edges[0], edges[-1], "power sweep")

    amplitude_out = np.array(
        [abs(fundamental(time, vout, freq, edge, read_cycles)) for edge in edges[1:]]
    )
    amplitude_in = np.array(
        [abs(fundamental(time, vin, freq, edge, read_cycles)) for edge in edges[1:]]
    )
    if np.any(amplitude_in <= 0) or np.any(amplitude_out <= 0):
        raise MeasureError("a step has no signal at the drive frequency")

    gain = db20(amplitude_out / amplitude_in)
    pin = dbm(amplitude_in)
    pout = dbm(amplitude_out)
    gain_ss = float(gain[0])
    target = gain_ss - 1.0

    compressed = np.nonzero(gain <= target)[0]
    if compressed.size == 0:
        raise MeasureError(
            f"no step compresses by 1 dB (smallest gain {gain.min():.3f} dB, "
            f"small-signal {gain_ss:.3f} dB)"
        )
    step = int(compressed[0])
    fraction = (gain[step - 1] - target) / (gain[step - 1] - gain[step])
    return {
        "gain_ss_db": gain_ss,
        "ip1db_dbm": float(pin[step - 1] + fraction * (pin[step] - pin[step - 1])),
        "op1db_dbm": float(pout[step - 1] + fraction * (pout[step] - pout[step - 1])),
        "step": step,
        "step_start": float(edges[step]),
        "step_stop": float(edges[step + 1]),
        "sweep_start": float(edges[0]),
        "gain_db": gain,
        "pin_dbm": pin,
        "pout_dbm": pout,
    }


def tone_figures(time, vout, vin, freq, read_cycles):
    time = _require_increasing("time", time)
    amplitude_out = abs(fundamental(time, vout, freq, time[-1], read_cycles))
    amplitude_in = abs(fundamental(time, vin, freq, time[-1], read_cycles))
    if amplitude_in <= 0 or amplitude_out <= 0:
        raise MeasureError("no signal at the drive frequency")
    return {
        "gain_db": float(db20(amplitude_out / amplitude_in)),
        "vout_dbm": float(dbm(amplitude_out)),
    }


# Enable transitions

def settling_time(time, value, target, tolerance, t_start, hold):
    """Time from t_start until value enters the band target +- tolerance for good.

    The band must then hold for at least hold seconds before the record ends,
    or the settling is undecided.
    """
    time = _require_increasing("time", time)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise MeasureError("signal and time differ in length")
    _require_finite("signal", value)
    if not tolerance > 0:
        raise MeasureError("the settling band must be wider than zero")
    # a record of window ends may begin one step after the start
    if not time[0] - (time[1] - time[0]) * (1 + 1e-9) <= t_start < time[-1]:
        raise MeasureError(f"settling start {t_start:g} s lies outside the record")
    error = np.abs(value - target)
    after = time >= t_start
    outside = np.nonzero(after & (error > tolerance))[0]
    if outside.size == 0:
        settled = t_start
    else:
        last = int(outside[-1])
        if last == len(time) - 1:
            raise MeasureError("the signal is outside its band at the end of the record")
        # crossing back into the band between the last sample outside it and the next
        excess = error[last] - tolerance
        fraction = excess / (excess + tolerance - error[last + 1])
        settled = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - settled < hold:
        raise MeasureError(
            f"the signal settles {time[-1] - settled:g} s before the record ends, "
            f"under the {hold:g} s that it must hold"
        )
    return float(settled - t_start)


def window_means(time, value, t_start, period, count):
    """Mean of value over count consecutive windows of one period from t_start, with each window's end."""
    time = _require_increasing("time", time)
    ends = t_start + period * np.arange(1, count + 1)
    _clamp_window(time, t_start, ends[-1], "averaging windows")
    means = np.array([window_mean(time, value, end - period, end) for end in ends])
    return ends, means


def gain_envelope(time, vout, vin, freq, cycles, t_start, count):
    """Gain in dB over count consecutive windows of whole cycles from t_start, with each window's end."""
    period = cycles / freq
    ends = t_start + period * np.arange(1, count + 1)
    gains = []
    for end in ends:
        amplitude_out = abs(fundamental(time, vout, freq, end, cycles))
        amplitude_in = abs(fundamental(time, vin, freq, end, cycles))
        if amplitude_in <= 0 or amplitude_out <= 0:
            raise MeasureError(f"no signal at the drive frequency in the window ending at {end:g} s")
        gains.append(db20(amplitude_out / amplitude_in))
    return ends, np.array(gains)


# Device stress

def window_samples(time, value, t_start, t_stop):
    """Samples inside the window, with both edges interpolated."""
    time = np.asarray(time, dtype=float)
    low, high = _clamp_window(time, t_start, t_stop)
    inside = (time > low) & (time < high)
    edges = np.interp([low, high], time, value)
    return np.concatenate(([edges[0]], np.asarray(value)[inside], [edges[1]]))


def terminal_peaks(time, drain, gate, source, body, t_start, t_stop):
    pairs = {
        "vds": (drain, source),
        "vgs": (gate, source),
        "vdg": (drain, gate),
        "vbs": (body, source),
    }
    peaks = {}
    for name, (plus, minus) in pairs.items():
        difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
        samples = window_samples(time, difference, t_start, t_stop)
        _require_finite(name, samples)
        peaks[name] = float(np.max(np.abs(samples)))
    return peaks


def largest(peaks_by_label):
    """For each quantity, the largest value over all labels and the label that set it."""
    if not peaks_by_label:
        raise MeasureError("no devices to compare")
    result = {}
    for label, peaks in peaks_by_label.items():
        for name, value in peaks.items():
            if name not in result or value > result[name][0]:
                result[name] = (value, label)
    return result


def step_peaks(time, drain, gate, source, body, edges):
    """Peak |VDS|, |VGS| and |VDG| in each step of a sweep, one array per quantity."""
    steps = [
        terminal_peaks(time, drain, gate, source, body, low, high)
        for low, high in zip(edges[:-1], edges[1:])
    ]
    return {name: np.array([peaks[name] for peaks in steps]) for name in ("vds", "vgs", "vdg")}


def first_reaching(pin_dbm, peaks_by_label, limit):
    """Input level at which the largest peak of any label first reaches the limit.

    The largest peak of each step is interpolated linearly against the step's
    input level (dBm). When no step reaches the limit, the largest peak of the
    sweep and its level are given instead, with reached False.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    if pin.ndim != 1 or pin.size < 2:
        raise MeasureError("a level search needs at least two steps")
    _require_finite("input level", pin)
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input level does not rise from step to step")
    if not peaks_by_label:
        raise MeasureError("no devices to compare")

    labels = list(peaks_by_label)
    table = np.array([np.asarray(peaks_by_label[label], dtype=float) for label in labels])
    if table.shape != (len(labels), pin.size):
        raise MeasureError(f"every label needs one peak for each of the {pin.size} steps")
    _require_finite("peak", table)

    envelope = table.max(axis=0)
    owner = table.argmax(axis=0)
    top = int(np.argmax(envelope))
    result = {
        "peak_v": float(envelope[top]),
        "peak_level_dbm": float(pin[top]),
        "peak_label": labels[owner[top]],
        "peak_step": top,
    }

    reaching = np.nonzero(envelope >= limit)[0]
    if reaching.size == 0:
        result.update(reached=False, level_dbm=None, label=None, step=None)
        return result
    step = int(reaching[0])
    if step == 0:
        raise MeasureError(
            f"the first step already reaches {limit:g} V ({envelope[0]:.4f} V), "
            "so the level lies below the sweep"
        )
    fraction = (limit - envelope[step - 1]) / (envelope[step] - envelope[step - 1])
    result.update(
        reached=True,
        level_dbm=float(pin[step - 1] + fraction * (pin[step] - pin[step - 1])),
        label=labels[owner[step]],
        step=step,
    )
    return result


def swing_shares(time, vds_by_device, freq, t_stop, cycles):
    amplitudes = [abs(fundamental(time, vds, freq, t_stop, cycles)) for vds in vds_by_device]
    total = sum(amplitudes)
    if total <= 0:
        raise MeasureError("the stack has no swing at the drive frequency")
    return [amplitude / total for amplitude in amplitudes]


# Noise figure

def noise_figure_db(freq, total, sources, temp_c, at_hz, reference_k=290.0):
    """Noise figure from .noise output densities (V/sqrt(Hz)).

    ngspice heats the source resistors to the circuit temperature, so their
    share is scaled to the reference temperature before the ratio is taken.
    """
    if not sources:
        raise MeasureError("no source resistor noise to refer to")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise MeasureError(f"temperature {temp_c:g} C is below absolute zero")
    total_power = interp_log(freq, np.asarray(total, dtype=float) ** 2, at_hz)
    source_power = sum(interp_log(freq, np.asarray(part, dtype=float) ** 2, at_hz) for part in sources)
    if not source_power > 0:
        raise MeasureError("the source resistors add no output noise")
    if total_power < source_power:
        raise MeasureError("total output noise is below the source resistors' share")
    reference_power = source_power * reference_k / kelvin
    added = total_power - source_power
    return float(10.0 * np.log10((added + reference_power) / reference_power))


# Quiescent current and power

def window_mean(time, value, t1, t2):
    time = _require_increasing("time", time)
    value = np.asarray(value, dtype=float)
    low, high = _clamp_window(time, t1, t2)
    inside = (time > low) & (time < high)
    grid = np.concatenate(([low], time[inside], [high]))
    samples = np.concatenate(([np.interp(low, time, value)], value[inside], [np.interp(high, time, value)]))
    _require_finite("value", samples)
    return float(np.trapezoid(samples, grid) / (high - low))


def best_code(currents_by_code, target):
    items = (
        currents_by_code.items()
        if hasattr(currents_by_code, "items")
        else enumerate(currents_by_code)
    )
    candidates = []
    for code, current in items:
        if not np.isfinite(current):
            raise MeasureError(f"current of code {code} is not a finite number")
        candidates.append((abs(current - target), abs(code - 8), code))
    if not candidates:
        raise MeasureError("no codes to choose from")
    return min(candidates)[2]


def error_pct(current, target):
    if not (np.isfinite(current) and np.isfinite(target)) or target <= 0:
        raise MeasureError("current and a positive target are needed")
    return 100.0 * abs(current - target) / target
