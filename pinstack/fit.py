"""Fits of the model's parameters to block simulations."""

from dataclasses import replace

import numpy as np
import skrf
from scipy.optimize import least_squares

from pinstack.measure import MeasureError, fundamental
from pinstack.model import Core, Load, Model, Predriver, Trim

FIT_BAND = (1e6, 10e9)


def _check(freq, data, label):
    freq = np.asarray(freq, dtype=float)
    data = np.asarray(data, dtype=complex)
    if freq.ndim != 1 or len(freq) < 8 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"{label}: frequency must rise through at least 8 positive points")
    if data.shape != (len(freq), 2, 2):
        raise MeasureError(f"{label}: expected a frequency x 2 x 2 array")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{label}: Y-parameters are not finite")
    inside = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"{label}: fewer than 8 points between {FIT_BAND[0]:g} and {FIT_BAND[1]:g} Hz")
    return freq[inside], data[inside]


def half_circuit_y(freq, s):
    """Half-circuit Y-parameters of the differential mode of a (p1, n1, p2, n2) four-port at 50 ohm."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4) or s.shape[0] != len(freq):
        raise MeasureError("S-parameters must be a frequency x 4 x 4 array")
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    # scikit-rf pairs ports (0, 1) and (2, 3) and orders the result d1 d2 c1 c2
    network.se2gmm(p=2)
    differential = skrf.Network(frequency=network.frequency, s=network.s[:, 0:2, 0:2], z0=network.z0[:, 0:2])
    # the differential mode takes half the current of one side for the whole voltage
    return 2 * differential.y


def without_choke(freq, y, load=None):
    """The core's own Y-parameters, with the bench's choke taken off the drain port."""
    y = np.array(y, dtype=complex)
    y[:, 1, 1] -= (load or Load()).choke_admittance(freq)
    return y


def _solve(residuals, start, label):
    result = least_squares(residuals, np.log(start), method="lm", max_nfev=4000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"{label}: the fit did not converge ({result.message})")
    return np.exp(result.x), float(np.sqrt(np.mean(result.fun ** 2)))


def _scaled(model_y, data_y):
    """Error of each Y-parameter relative to its own size across the band."""
    scale = np.sqrt(np.mean(np.abs(data_y) ** 2, axis=0))
    error = (model_y - data_y) / scale
    return np.concatenate([error.real.ravel(), error.imag.ravel()])


def predriver_linear(freq, y):
    """Pair transconductance and output admittance; the reverse and input terms are not used."""
    freq, y = _check(freq, y, "pre-driver")
    transfer, output = y[:, 1, 0], y[:, 1, 1]
    sign = np.sign(np.median(transfer.real))
    if sign == 0:
        raise MeasureError("pre-driver: no transconductance")
    middle = np.argmin(np.abs(freq - 1e8))
    start = np.array([abs(transfer[middle]), 1e6, 20e9, 1 / output[middle].real, 0.3e-12])

    def build(values):
        gm, coupling, pole, resistance, capacitance = values
        return Predriver(sign * gm, coupling, pole, resistance, capacitance)

    def residuals(logs):
        block = build(np.exp(logs))
        model_y = np.stack([block.transconductance(freq), block.output_admittance(freq)], axis=1)
        return _scaled(model_y, np.stack([transfer, output], axis=1))

    values, error = _solve(residuals, start, "pre-driver")
    return build(values), error


def core_linear(freq, y):
    """Core arm parameters from its two-port between input and drain."""
    freq, y = _check(freq, y, "core")
    middle = np.argmin(np.abs(freq - 1e9))
    start = np.array([1e-12, 45e-12, 900.0, 1e-12, 1 / abs(y[middle, 0, 1]), 29e-12, 10e-15,
                      abs(y[middle, 1, 0]), 20e9, 1e-3, 0.3e-12])

    def residuals(logs):
        return _scaled(Core(*np.exp(logs)).two_port(freq), y)

    values, error = _solve(residuals, start, "core")
    return Core(*values), error


# Third-order terms from two-tone transients read over one common period

def tone_phasors(time, signal, frequencies, t_stop, period):
    """Complex amplitude of each frequency over the whole common period ending at t_stop."""
    phasors = []
    for freq in frequencies:
        cycles = freq * period
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise MeasureError(f"{freq:g} Hz does not fit a whole number of times in {period:g} s")
        phasors.append(fundamental(time, signal, freq, t_stop, int(round(cycles))))
    return np.array(phasors)


def predriver_cubic(predriver, tones, pins, current):
    """Cubic of the pair's port current in the pin voltage seen through its input network.

    tones: (f1, f2); pins and current: phasors at f1, f2, 2f1 - f2, 2f2 - f1 (half circuit,
    current into the pre-driver's output port).
    """
    first, second = tones
    reference = predriver.transconductance(1e9)

    def inner(freq, phasor):
        return phasor * predriver.transconductance(freq) / reference

    low = inner(first, pins[0]) ** 2 * np.conj(inner(second, pins[1]))
    high = inner(second, pins[1]) ** 2 * np.conj(inner(first, pins[0]))
    estimates = [current[2] / (0.75 * low), current[3] / (0.75 * high)]
    return _real_mean(estimates, "pre-driver cubic")


def core_nonlinear(model, tones, drive, single_sum, output, source_ohm=50.0):
    """Square and cubic law of the stack's drain current, from the core driven through source_ohm.

    drive: half-circuit phasors of the core's input at f1, f2; single_sum: one side's
    termination voltage at f1 + f2; output: half-circuit termination phasors at 2f1 - f2 and
    2f2 - f1. The third-order product is the cubic's share plus the square law's share, which
    goes with its square.
    """
    first, second = tones
    source = 1 / source_ohm
    trial = replace(model, core=replace(model.core, square_a_v2=1.0, cubic_a_v3=0.0))
    per_square = trial.second_order(first, second, source)[2] * model.to_termination([first + second])[0]
    square = _real_mean([single_sum / (per_square * drive[0] * drive[1])], "stack square law")

    by_square = replace(model, core=replace(model.core, square_a_v2=square, cubic_a_v3=0.0))
    by_cubic = replace(model, core=replace(model.core, square_a_v2=0.0, cubic_a_v3=1.0))
    estimates = []
    for (a, b, phasor_a, phasor_b), measured in zip(
            ((first, second, drive[0], drive[1]), (second, first, drive[1], drive[0])), output):
        scale = 0.75 * phasor_a ** 2 * np.conj(phasor_b)
        interaction = by_square.third_order(a, a, -b, source) * scale
        estimates.append((measured - interaction) / (by_cubic.third_order(a, a, -b, source) * scale))
    return square, _real_mean(estimates, "stack cubic")


def _real_mean(estimates, label):
    estimates = np.asarray(estimates, dtype=complex)
    if not np.all(np.isfinite(estimates)):
        raise MeasureError(f"{label}: not finite")
    return float(np.mean(estimates.real))


# Noise and trim

def noise_at(freq, total, parts, at_hz):
    """Output noise power density at at_hz: all of it, and the named parts' share."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the noise sweep")
    total_power = float(np.interp(at_hz, freq, np.asarray(total, dtype=float) ** 2))
    part_power = sum(float(np.interp(at_hz, freq, np.asarray(part, dtype=float) ** 2)) for part in parts)
    if not 0 < part_power <= total_power:
        raise MeasureError("the named parts hold no noise, or more than the whole")
    return total_power, part_power


def trim_steps(currents):
    """Code-0 current and the step of each bit, from the currents at codes 0, 1, 2, 4 and 8."""
    missing = [code for code in (0, 1, 2, 4, 8) if code not in currents]
    if missing:
        raise MeasureError(f"no stage current at codes {missing}")
    base = currents[0]
    return Trim(base, [currents[1 << bit] - base for bit in range(4)])


def trim_error_pct(trim, currents):
    """Largest difference between the model and the simulated current over every code, in % of 40 mA."""
    if sorted(currents) != list(range(16)):
        raise MeasureError("the comparison needs the current at every code 0 to 15")
    return max(abs(trim.current(code) - value) for code, value in currents.items()) / 40e-3 * 100


__all__ = ["Model", "half_circuit_y", "without_choke", "predriver_linear", "core_linear", "tone_phasors",
           "predriver_cubic", "core_nonlinear", "noise_at", "trim_steps", "trim_error_pct"]
