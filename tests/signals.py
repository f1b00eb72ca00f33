"""Synthetic bench records with known answers, shared by the tests."""

import numpy as np


def stepped_tanh(freq, steps, step_cycles, start, first=0.02, step_db=1.0,
                 gain=8.0, vsat=0.5, points_per_cycle=40, seed=1):
    rng = np.random.default_rng(seed)
    period = 1 / freq
    stop = start + steps * step_cycles * period
    count = int(points_per_cycle * stop / period)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, count))))
    time *= stop / time[-1]
    step = np.clip(np.floor((time - start) / (step_cycles * period)), 0, steps - 1)
    amplitude = np.where(time >= start, first * 10 ** (step * step_db / 20), 0.0)
    vin = amplitude * np.sin(2 * np.pi * freq * time)
    vout = vsat * np.tanh(gain * vin / vsat)
    return time, vin, vout
