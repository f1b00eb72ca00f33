import json
import math

import numpy as np
import pytest

from pinstack import deck, fit
from pinstack.measure import MeasureError
from pinstack.model import Core, Load, Model, Predriver, Trim

GM_PRE = -0.05
DRAIN_OHM = 100.0
FEEDBACK_OHM = 400.0
GM_STACK = 0.2
TERMINATION = 50.0


def resistive_model(**changes):
    """A driver whose capacitors are shorts or opens, so its gain has a closed form."""
    predriver = Predriver(GM_PRE, coupling_hz=1.0, pole_hz=1e15, load_ohm=DRAIN_OHM, load_f=0.0)
    core = Core(input_f=0.0, coupling_f=1.0, bias_ohm=1e12, gate_f=0.0, feedback_ohm=FEEDBACK_OHM,
                feedback_f=1.0, bridge_f=0.0, gm_s=GM_STACK, gm_pole_hz=1e15, output_s=0.0, output_f=0.0)
    load = Load(pad_f=0.0, bond_h=0.0, termination_ohm=TERMINATION, choke_h=1e6, choke_ohm=1e12,
                choke_parallel_ohm=1e12)
    model = Model(predriver, core, load, Trim(0.03, [1e-3, 2e-3, 4e-3, 8e-3]), temp_c=16.85)
    for name, value in changes.items():
        part, field = name.split("__")
        setattr(getattr(model, part), field, value)
    return model


def shunt_feedback_gain():
    """Node equations of a Norton source into a shunt-feedback stage, solved by hand."""
    load = TERMINATION
    output_per_gate = (1 - GM_STACK * FEEDBACK_OHM) * load / (load + FEEDBACK_OHM)
    gate_per_current = 1 / (1 / DRAIN_OHM + (1 - output_per_gate) / FEEDBACK_OHM)
    return -GM_PRE * gate_per_current * output_per_gate


def test_gain_matches_shunt_feedback_closed_form():
    gain = resistive_model().gain([1e9])[0]
    assert gain.real == pytest.approx(shunt_feedback_gain(), rel=1e-6)
    assert abs(gain.imag) < 1e-5 * abs(gain.real)


def test_predriver_single_pole():
    predriver = Predriver(GM_PRE, coupling_hz=1e3, pole_hz=2e9, load_ohm=DRAIN_OHM, load_f=0.0)
    at_pole = predriver.transconductance(2e9)
    assert abs(at_pole) == pytest.approx(abs(GM_PRE) / math.sqrt(2), rel=1e-5)
    # an inverting transconductance with one pole leads from -180 toward -90 degrees
    assert np.angle(at_pole, deg=True) == pytest.approx(135.0, abs=0.01)


def test_band_edges_of_one_pole_and_one_zero():
    model = resistive_model(predriver__pole_hz=2e9, predriver__coupling_hz=10e6)
    low, high = model.band()
    assert low == pytest.approx(10e6, rel=0.02)
    assert high == pytest.approx(2e9, rel=0.02)


def two_tone_dbm(model, level):
    return model.two_tone(995e6, 1005e6, level)


def test_predriver_cubic_intercept_in_closed_form():
    cubic = 0.2
    model = resistive_model(predriver__cubic_a_v3=cubic)
    # a compressive cubic on a -50 mS pair: intercept at sqrt(4/3 |a1/a3|) on each side
    intercept_half = math.sqrt(4 / 3 * abs(GM_PRE / cubic))
    expected = 10 * math.log10((2 * intercept_half * shunt_feedback_gain()) ** 2 / 2 / 100 / 1e-3)
    for level in (-40.0, -30.0):
        result = two_tone_dbm(model, level)
        assert result["oip3_dbm"] == pytest.approx(expected, abs=0.01)
    low, high = two_tone_dbm(model, -40.0), two_tone_dbm(model, -30.0)
    assert high["im3_low_dbm"] - low["im3_low_dbm"] == pytest.approx(30.0, abs=0.01)
    assert high["pout_dbm"] - low["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_stack_cubic_and_square_law_scale():
    base = resistive_model(core__cubic_a_v3=-0.5)
    doubled = resistive_model(core__cubic_a_v3=-1.0)
    shift = two_tone_dbm(base, -40)["oip3_dbm"] - two_tone_dbm(doubled, -40)["oip3_dbm"]
    assert shift == pytest.approx(10 * math.log10(2), abs=0.01)
    square = resistive_model(core__square_a_v2=0.2)
    twice = resistive_model(core__square_a_v2=0.4)
    im3 = two_tone_dbm(square, -40)["im3_low_dbm"]
    assert two_tone_dbm(twice, -40)["im3_low_dbm"] - im3 == pytest.approx(20 * math.log10(4), abs=0.01)


def test_stack_cubic_through_the_loop():
    # Shunt feedback divides the gate swing; the drain's cubic current comes back through
    # the loop to the termination, so the intercept follows the gate voltage per input.
    cubic = -0.5
    model = resistive_model(core__cubic_a_v3=cubic)
    gate = model.first_order([1e9])[0, 1].real
    drain_to_termination = -model.response([1e9], 2)[0, 2].real
    amplitude = 1e-3
    im3 = 0.75 * abs(cubic) * (gate * amplitude) ** 3 * abs(drain_to_termination)
    result = model.two_tone(995e6, 1005e6, 10 * math.log10((2 * amplitude) ** 2 / 2 / 100 / 1e-3))
    assert result["im3_low_dbm"] == pytest.approx(10 * math.log10((2 * im3) ** 2 / 2 / 100 / 1e-3), abs=0.01)


def test_two_tone_fails_without_a_third_order_term():
    with pytest.raises(MeasureError):
        resistive_model().two_tone(995e6, 1005e6, -30)


def test_trim_table():
    trim = Trim(0.03, [1e-3, 2e-3, 4e-3, 8e-3])
    assert trim.current(0) == pytest.approx(0.030)
    assert trim.current(5) == pytest.approx(0.035)
    assert trim.current(10) == pytest.approx(0.040)
    assert trim.current(15) == pytest.approx(0.045)
    with pytest.raises(MeasureError):
        trim.current(16)


def test_noise_figure_of_a_matched_noisy_stage():
    # own noise equal to the source's, all at 290 K: 3 dB
    model = resistive_model(predriver__noise_ratio=1.0, predriver__source_v2_hz=1e-18)
    assert model.noise_figure_db() == pytest.approx(10 * math.log10(2), abs=1e-6)
    # a source simulated at 580 K is worth half its noise at 290 K
    model.temp_c = 580 - 273.15
    assert model.noise_figure_db() == pytest.approx(10 * math.log10(3), abs=1e-6)
    model.predriver.source_v2_hz = 0.0
    with pytest.raises(MeasureError):
        model.noise_figure_db()


def test_json_round_trip_and_bad_files(tmp_path):
    model = resistive_model(predriver__cubic_a_v3=0.2)
    path = tmp_path / "model_fit.json"
    model.to_json(path, {"corner": "tt"})
    again = Model.from_json(path)
    assert again.two_tone(995e6, 1005e6, -30) == model.two_tone(995e6, 1005e6, -30)

    record = json.loads(path.read_text())
    del record["core"]
    path.write_text(json.dumps(record))
    with pytest.raises(MeasureError):
        Model.from_json(path)
    path.write_text("{ not json")
    with pytest.raises(MeasureError):
        Model.from_json(path)
    with pytest.raises(MeasureError):
        Model.from_json(tmp_path / "missing.json")


# Fits

def balanced_series_resistor(resistance, count=20):
    """Four-port S of p1-p2 and n1-n2, each through one resistor, at 50 ohm."""
    freq = np.logspace(6, 10, count)
    through = 100 / (resistance + 100)
    reflect = resistance / (resistance + 100)
    s = np.zeros((count, 4, 4), dtype=complex)
    for a, b in ((0, 2), (1, 3)):
        s[:, a, a] = s[:, b, b] = reflect
        s[:, a, b] = s[:, b, a] = through
    return freq, s


def test_half_circuit_y_of_a_series_resistor():
    freq, s = balanced_series_resistor(200.0)
    y = fit.half_circuit_y(freq, s)
    assert y[0, 0, 0].real == pytest.approx(1 / 200.0, rel=1e-9)
    assert y[0, 0, 1].real == pytest.approx(-1 / 200.0, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.half_circuit_y(freq, s[:, :3, :3])


def test_predriver_fit_recovers_its_parameters():
    truth = Predriver(-0.046, 7e5, 20e9, 92.0, 0.32e-12)
    freq = np.logspace(6, 10, 60)
    y = np.zeros((60, 2, 2), dtype=complex)
    y[:, 1, 0] = truth.transconductance(freq)
    y[:, 1, 1] = truth.output_admittance(freq)
    found, error = fit.predriver_linear(freq, y)
    assert error < 1e-6
    assert found.gm_s == pytest.approx(truth.gm_s, rel=1e-4)
    assert found.load_ohm == pytest.approx(truth.load_ohm, rel=1e-4)
    assert found.load_f == pytest.approx(truth.load_f, rel=1e-3)
    y[5, 1, 1] = np.nan
    with pytest.raises(MeasureError):
        fit.predriver_linear(freq, y)


def test_core_fit_reproduces_its_two_port():
    truth = Core(1.5e-12, 47e-12, 880.0, 0.2e-12, 364.0, 30e-12, 12e-15, 0.148, 9e9, 0.85e-3, 0.5e-12)
    freq = np.logspace(6, 10, 80)
    found, error = fit.core_linear(freq, truth.two_port(freq))
    assert error < 1e-3
    assert found.feedback_ohm == pytest.approx(364.0, rel=0.01)
    assert found.gm_s == pytest.approx(0.148, rel=0.01)
    with pytest.raises(MeasureError):
        fit.core_linear(freq[:5], truth.two_port(freq[:5]))


def test_predriver_cubic_fit_from_phasors():
    model = resistive_model()
    tones = (990e6, 1010e6)
    amplitude = 0.02
    cubic = 0.19
    pins = np.array([amplitude, amplitude * 1j, 0, 0], dtype=complex)
    inner = [pins[0], pins[1]]
    current = np.array([0, 0,
                        0.75 * cubic * inner[0] ** 2 * np.conj(inner[1]),
                        0.75 * cubic * inner[1] ** 2 * np.conj(inner[0])])
    assert fit.predriver_cubic(model.predriver, tones, pins, current) == pytest.approx(cubic, rel=1e-6)
    current[2] = np.nan
    with pytest.raises(MeasureError):
        fit.predriver_cubic(model.predriver, tones, pins, current)


def test_core_nonlinear_fit_recovers_square_and_cubic():
    truth = resistive_model(core__square_a_v2=0.17, core__cubic_a_v3=-0.65)
    first, second = 990e6, 1010e6
    source = 1 / 50.0
    drive = np.array([0.024, 0.024 * np.exp(0.3j)])
    to_termination = truth.to_termination([first + second])[0]
    single_sum = truth.second_order(first, second, source)[2] * to_termination * drive[0] * drive[1]
    output = [0.75 * drive[0] ** 2 * np.conj(drive[1]) * truth.third_order(first, first, -second, source),
              0.75 * drive[1] ** 2 * np.conj(drive[0]) * truth.third_order(second, second, -first, source)]
    square, cubic = fit.core_nonlinear(resistive_model(), (first, second), drive, single_sum, output)
    assert square == pytest.approx(0.17, rel=1e-6)
    assert cubic == pytest.approx(-0.65, rel=1e-6)


def test_trim_steps_and_error():
    currents = {code: 0.03 + code * 1e-3 for code in range(16)}
    trim = fit.trim_steps(currents)
    assert trim.steps_a == pytest.approx([1e-3, 2e-3, 4e-3, 8e-3])
    assert fit.trim_error_pct(trim, currents) == pytest.approx(0.0, abs=1e-9)
    bowed = dict(currents)
    bowed[7] += 0.4e-3
    assert fit.trim_error_pct(trim, bowed) == pytest.approx(1.0)
    del bowed[3]
    with pytest.raises(MeasureError):
        fit.trim_error_pct(trim, bowed)
    with pytest.raises(MeasureError):
        fit.trim_steps({0: 0.03, 1: 0.031})


def test_noise_at_takes_the_share_of_the_named_parts():
    freq = np.array([0.9e9, 1.0e9, 1.1e9])
    total = np.full(3, 2e-9)
    part = np.full(3, 1e-9)
    whole, share = fit.noise_at(freq, total, [part], 1e9)
    assert share / whole == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        fit.noise_at(freq, part, [total], 1e9)
    with pytest.raises(MeasureError):
        fit.noise_at(freq, total, [part], 2e9)


# Deck text

def test_block_fixture_places_the_block_top(tmp_path, monkeypatch):
    import sys
    sys.path.insert(0, str(deck.ROOT / "benches"))
    import model as bench

    text = bench.fixture_text(True)
    assert "pinstack_block" in text and "xdut inp inn outp outn" in text
    assert bench.without_package(text).count("cpadp") == 0
    with pytest.raises(MeasureError):
        bench.without_package("* no pads\n")


def test_fixture_without_a_placement_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.spice").write_text(".include ../circuits/pinstack.spice\n* no xdut\n")
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="places no pinstack"):
        deck.fixture_text("* top\n", "xdut a b block")


def test_fixture_load_reads_the_run_parameters(tmp_path):
    import sys
    sys.path.insert(0, str(deck.ROOT / "benches"))
    import model as bench

    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=3.3\n.param lbond=1n cpad=300f\n")
    load = bench.fixture_load(header)
    assert load.bond_h == pytest.approx(1e-9)
    assert load.pad_f == pytest.approx(300e-15)
    assert load.termination_ohm == pytest.approx(50.0)
    assert load.choke_parallel_ohm == pytest.approx(188e3)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(MeasureError):
        bench.spice_number("ten")
