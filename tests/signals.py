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


def run_main(main, argv, folder, monkeypatch, capsys, cwd=None):
    """Runs a measurement's command line in folder; its exit code, printed figures and stderr."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if cwd is not None:
        monkeypatch.chdir(cwd)
    code = main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def write_wrdata(path, names, columns, digits=8):
    """A record in the layout that ngspice's wrdata gives with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f"{value: .{digits}e} " for value in row) + "\n")
