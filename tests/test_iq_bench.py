import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import iq  # noqa: E402

from pinstack.measure import MeasureError  # noqa: E402


def level(wave, time):
    numbers = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", wave)[1].split()]
    times, volts = numbers[0::2], numbers[1::2]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    return np.interp(time, times, volts)


def code_at(time, vdd=3.3):
    bits = [level(iq.bit_wave(bit, vdd), time) / vdd for bit in range(4)]
    assert all(value in (0.0, 1.0) for value in bits)
    return sum(int(value) << bit for bit, value in enumerate(bits))


@pytest.mark.parametrize("code", range(16))
def test_each_window_holds_its_code(code):
    middle = iq.code_start(code) + iq.DWELL / 2
    assert code_at(middle) == code


def test_mid_scale_during_ramp_and_hold():
    assert code_at(iq.HOLD - 1e-9) == 8
    assert level(iq.bit_wave(3, 3.3), iq.RAMP / 2) == pytest.approx(1.65)


def test_reading_window_after_settling():
    assert iq.SETTLE < iq.DWELL
    assert iq.HOLD > iq.RAMP + iq.DWELL


def test_fixture_without_trim_drivers_fails(tmp_path, monkeypatch):
    fixture = tmp_path / "benches" / "fixture.spice"
    fixture.parent.mkdir()
    fixture.write_text("* no trim drivers\n")
    (tmp_path / "benches" / "load.spice").write_text("* load\n")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "pinstack.spice").write_text("* top\n")
    monkeypatch.setattr(iq, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        iq.bench_text(3.3)


def staircase(hold_current, current_of_code, points_per_step=200):
    """A summed choke current that sits at hold_current through the hold and then steps with the code."""
    time = np.linspace(0, iq.code_start(16), 16 * points_per_step + 4000)
    current = np.full_like(time, hold_current)
    for code in range(16):
        inside = (time >= iq.code_start(code)) & (time < iq.code_start(code + 1))
        current[inside] = current_of_code(code)
    return time, current


def test_reduction_reads_mid_scale_in_the_sweep():
    # a hold still 3 mA low, as after a slow power-up, must not count as the untrimmed current
    time, current = staircase(36e-3, lambda code: 36e-3 + 0.5e-3 * code)
    powerup, by_code, best = iq.reduction(time, current)
    assert powerup == pytest.approx(36e-3, rel=1e-4)
    assert by_code[iq.MID_SCALE] == pytest.approx(40e-3, rel=1e-4)
    assert best == 8
    time, current = staircase(40e-3, lambda code: 44e-3 - 0.5e-3 * code)
    assert iq.reduction(time, current)[2] == 8
    with pytest.raises(MeasureError):
        iq.reduction(time[:100], current[:100])
