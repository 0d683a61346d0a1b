# ----------------------------------------------------------------------------
# test_model.py    Known answers for the cycle model and its fits
# ----------------------------------------------------------------------------

import dataclasses
import json
import math

import numpy as np
import pytest

from olats import model, model_runs
from olats.measure import MeasureError

UNIT = 60e-15
IDEAL = {
    "c_v_a": UNIT, "c_v_b": UNIT, "c_delta_a": 7 * UNIT, "c_delta_b": 7 * UNIT, "c_i1": 600e-15,
    "c_sum_int1": 0.0, "c_s2": 200e-15, "c_i2": 400e-15, "c_dac2": 24.6e-15, "c_sum_int2": 0.0,
    "vdd": 1.2, "gain_int1": 1e12, "settling_int1": 0.0, "offset_int1_v": 0.0, "loss_int1_c": 0.0,
    "reset_gain_int1": 0.3, "reset_offset_int1_v": 0.0, "gain_int2": 1e12, "offset_int2_v": 0.0,
    "memory_int2_v": 0.0, "threshold_v": 0.0,
}


def ideal(**changes):
    return model.Parameters(**(IDEAL | changes))


def mu_of(inputs, c_v=UNIT, c_delta=7 * UNIT):
    charge_one = c_v * (inputs.vbe_a + inputs.vbe_b)
    charge_zero = c_delta * (inputs.dvbe_a + inputs.dvbe_b)
    return charge_zero / (charge_one + charge_zero)


# ----------------------------------------------------------------------------
# Charge balance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("inputs", [
    model.Inputs(0.70, 0.70, 0.055, 0.055),
    model.Inputs(0.78, 0.77, 0.042, 0.043),
    model.Inputs(0.62, 0.61, 0.064, 0.063),
])
def test_ideal_loop_converges_to_the_balance(inputs):
    result = model.simulate(ideal(), inputs, 8192)
    assert result.density == pytest.approx(mu_of(inputs), abs=5e-4)
    assert model.density(ideal(), inputs) == pytest.approx(mu_of(inputs), rel=1e-9)


def test_unequal_diodes_in_both_orders():
    # The charges add A and B, so swapping the diodes leaves the density,
    # while a sign slip between A and B would move it by about 0.1.
    first = model.Inputs(0.72, 0.66, 0.058, 0.050)
    second = model.Inputs(0.66, 0.72, 0.050, 0.058)
    expected = mu_of(first)
    assert mu_of(second) == pytest.approx(expected, rel=1e-12)
    for inputs in (first, second):
        assert model.simulate(ideal(), inputs, 8192).density == pytest.approx(expected, abs=5e-4)


def test_unequal_capacitors_in_both_orders():
    inputs = model.Inputs(0.72, 0.66, 0.058, 0.050)
    for c_v_a, c_v_b in ((UNIT, 1.2 * UNIT), (1.2 * UNIT, UNIT)):
        parameters = ideal(c_v_a=c_v_a, c_v_b=c_v_b)
        charge_one = c_v_a * 0.72 + c_v_b * 0.66
        charge_zero = 7 * UNIT * (0.058 + 0.050)
        expected = charge_zero / (charge_one + charge_zero)
        assert model.simulate(parameters, inputs, 8192).density == pytest.approx(expected, abs=5e-4)


def test_balance_known_answers():
    assert model.balance(0.14, -0.06) == pytest.approx(0.3)
    assert model.balance(np.array([0.14, 0.28]), np.array([-0.12, -0.06])) == pytest.approx([0.12 / 0.26, 0.06 / 0.34])


@pytest.mark.parametrize("q1, q0", [(-0.14, -0.06), (0.14, 0.06), (0.0, -0.06)])
def test_balance_rejects_swapped_signs(q1, q0):
    with pytest.raises(MeasureError):
        model.balance(q1, q0)


# ----------------------------------------------------------------------------
# Errors of the first integrator
# ----------------------------------------------------------------------------

def test_finite_gain_moves_the_balance_by_its_known_amount():
    # With A = 50 and nothing else on the summing node, decision 1 keeps
    # 1 / (1 + 1/50 + 0.1/50) of its charge and decision 0 keeps
    # 1 / (1 + 1/50 + 0.7/50). At mu = 0.5 that moves the balance to 0.4971.
    inputs = model.Inputs(0.70, 0.70, 0.10, 0.10)
    assert mu_of(inputs) == pytest.approx(0.5)
    share_one, share_zero = 1 / 1.022, 1 / 1.034
    expected = share_zero / (share_one + share_zero)
    assert expected == pytest.approx(0.4971, abs=1e-4)
    assert model.density(ideal(gain_int1=50.0), inputs) == pytest.approx(expected, rel=1e-9)


def test_finite_gain_step_and_leak_known_answers():
    # One forced cycle from a held output of 0.1 V: the charge keeps its
    # share, and the held output keeps (1 + 1/A) of the same loading. The
    # summing node ends reset at -V_R/A with V_R = 0.3 * 0.1 + 2 mV, which
    # the whole node returns in phase 2.
    parameters = ideal(gain_int1=50.0, c_sum_int1=300e-15, reset_offset_int1_v=2e-3)
    inputs = model.Inputs(0.70, 0.70, 0.10, 0.10)
    for decision, ratio, charge in ((1, 0.1, 0.1 * 1.4), (0, 0.7, -0.7 * 0.2)):
        loading = 1 + 1 / 50 + (ratio + 0.5) / 50
        returned = (ratio + 0.5) / 50 * (0.3 * 0.1 + 2e-3) / loading
        result = model.simulate(parameters, inputs, 1, model.State(0.1, 0.0, decision), decisions=[decision])
        assert result.int1_v[0] == pytest.approx((1 + 1 / 50) / loading * 0.1 - charge / loading + returned, rel=1e-9)


def test_reset_level_returns_with_its_sign():
    # a higher reset level raises the next output, by the whole summing node over A C_I1
    inputs = model.Inputs(0.70, 0.70, 0.10, 0.10)
    low, high = (model.simulate(ideal(gain_int1=50.0, c_sum_int1=300e-15, reset_offset_int1_v=offset), inputs, 1,
                                model.State(0.0, 0.0, 1), decisions=[1]).int1_v[0] for offset in (0.0, 10e-3))
    loading = 1 + 1 / 50 + 0.6 / 50
    assert high - low == pytest.approx(0.6 / 50 * 10e-3 / loading, rel=1e-9)


def test_loop_with_high_gain_follows_its_balance():
    inputs = model.Inputs(0.70, 0.70, 0.055, 0.055)
    parameters = ideal(gain_int1=1e4, c_sum_int1=500e-15)
    assert model.simulate(parameters, inputs, 8192).density == pytest.approx(model.density(parameters, inputs), abs=5e-4)


def test_offset_and_loss_move_each_charge_by_their_known_amount():
    inputs = model.Inputs(0.70, 0.70, 0.055, 0.055)
    plain = model.charges(ideal(), inputs)
    moved = model.charges(ideal(offset_int1_v=2e-3, loss_int1_c=0.5e-15), inputs)
    assert moved[0] - plain[0] == pytest.approx(-UNIT * 2e-3 + 0.5e-15, rel=1e-6)
    assert moved[1] - plain[1] == pytest.approx(-7 * UNIT * 2e-3 + 0.5e-15, rel=1e-6)


def test_settling_scales_both_charges():
    inputs = model.Inputs(0.70, 0.70, 0.055, 0.055)
    plain = model.charges(ideal(), inputs)
    short = model.charges(ideal(settling_int1=0.01), inputs)
    assert short == pytest.approx((0.99 * plain[0], 0.99 * plain[1]), rel=1e-9)


def test_decision_timing():
    # Decision n sets the first integrator's step and the second
    # integrator's feedback of cycle n itself, and the comparator's decision
    # on the second integrator after cycle n is decision n + 1.
    parameters, inputs = ideal(), model.Inputs(0.70, 0.70, 0.055, 0.055)
    result = model.simulate(parameters, inputs, 64, model.State(0.01, -0.02, 1))
    q1, q0 = (charge / parameters.c_i1 for charge in model.charges(parameters, inputs))
    first = np.concatenate([[0.01], result.int1_v])
    assert np.diff(first) == pytest.approx(np.where(result.bits == 1, -q1, -q0), abs=1e-12)
    assert result.bits[1:] == pytest.approx((result.int2_v[:-1] > 0).astype(int))
    assert result.bits[0] == 1


def test_second_integrator_step_known_answer():
    # Phase 1 of a cycle with decision 1 after a decision of 0: C_S2 (V_R1 - y1)
    # with V_R1 = 0.3 y1 + 2 mV, C_DAC2 vdd on the P side, the offset, and the
    # memory of the 0 before.
    parameters = ideal(reset_offset_int1_v=2e-3, offset_int2_v=0.1e-3, memory_int2_v=0.6e-3)
    inputs = model.Inputs(0.70, 0.70, 0.055, 0.055)
    for before, memory in ((0, 0.6e-3), (1, -0.6e-3), (None, 0.0)):
        result = model.simulate(parameters, inputs, 1, model.State(0.1, 0.05, 1, before))
        expected = 0.05 - 0.5 * (0.3 * 0.1 + 2e-3 - 0.1) - 24.6e-15 * 1.2 / 400e-15 + 0.1e-3 + memory
        assert result.int2_v[0] == pytest.approx(expected, abs=1e-12)
        assert result.state.previous == 1


def test_threshold_moves_the_decision():
    # A decision of 0 lifts the second integrator by C_DAC2 vdd / C_I2 to 1 mV
    inputs = model.Inputs(0.70, 0.70, 0.055, 0.055)
    start = model.State(0.0, 1e-3 - 24.6e-15 * 1.2 / 400e-15, 0)
    below = model.simulate(ideal(threshold_v=0.5e-3), inputs, 1, start)
    above = model.simulate(ideal(threshold_v=1.5e-3), inputs, 1, start)
    assert below.int2_v[0] == pytest.approx(1e-3, abs=1e-12)
    assert below.state.decision == 1 and above.state.decision == 0


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_same_seed_same_bits_other_seed_other_bits():
    parameters = ideal(noise_int1_v=1e-3, noise_int2_v=1e-3, noise_comparator_v=1e-3)
    inputs = model.Inputs(0.70, 0.70, 0.055, 0.055)
    first = model.simulate(parameters, inputs, 1024, seed=1)
    again = model.simulate(parameters, inputs, 1024, seed=1)
    other = model.simulate(parameters, inputs, 1024, seed=2)
    assert np.array_equal(first.bits, again.bits)
    assert not np.array_equal(first.bits, other.bits)


def test_noise_has_its_rms():
    # Open loop, the first integrator's output walks with the given rms a cycle
    parameters = ideal(noise_int1_v=2e-3)
    inputs = model.Inputs(0.70, 0.70, 0.055, 0.055)
    forced = np.zeros(4096, dtype=int)
    quiet = model.simulate(ideal(), inputs, 4096, decisions=forced)
    noisy = model.simulate(parameters, inputs, 4096, seed=3, decisions=forced)
    walk = np.diff(np.concatenate([[0.0], noisy.int1_v - quiet.int1_v]))
    assert np.std(walk) == pytest.approx(2e-3, rel=0.05)


def test_no_noise_without_a_seed():
    inputs = model.Inputs(0.70, 0.70, 0.055, 0.055)
    assert np.array_equal(model.simulate(ideal(), inputs, 256, seed=1).bits, model.simulate(ideal(), inputs, 256).bits)


# ----------------------------------------------------------------------------
# Parameters and inputs
# ----------------------------------------------------------------------------

def test_from_dict_round_trip_and_noise_defaults():
    parameters = model.Parameters.from_dict(dict(IDEAL))
    assert parameters.noise_int1_v == 0.0
    assert model.Parameters.from_dict(parameters.to_dict()) == parameters


@pytest.mark.parametrize("damage", ["missing", "extra", "nan", "inf", "text", "bool", "negative", "list"])
def test_missing_or_garbled_parameter_fails(damage):
    values = dict(IDEAL)
    if damage == "missing":
        del values["c_i1"]
    elif damage == "extra":
        values["c_i3"] = 1e-12
    elif damage == "nan":
        values["gain_int1"] = math.nan
    elif damage == "inf":
        values["c_s2"] = math.inf
    elif damage == "text":
        values["vdd"] = "1.2"
    elif damage == "bool":
        values["threshold_v"] = True
    elif damage == "negative":
        values["c_delta_b"] = -UNIT
    else:
        values = list(values.items())
    with pytest.raises(MeasureError):
        model.Parameters.from_dict(values)


def test_saved_parameters_read_back(tmp_path):
    path = tmp_path / "model.json"
    model.save(path, ideal(noise_int2_v=1e-4), corner="tt")
    assert model.load(path) == ideal(noise_int2_v=1e-4)
    assert json.loads(path.read_text())["corner"] == "tt"


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"corner": "tt"}', '{"parameters": {"c_i1": 1e-12}}'])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.load(tmp_path / "model.json")


@pytest.mark.parametrize("values", [(0.7, 0.7, 0.055, -0.055), (0.7, math.nan, 0.055, 0.055), (0.7, "0.7", 0.055, 0.055)])
def test_garbled_inputs_fail(values):
    with pytest.raises(MeasureError):
        model.Inputs(*values)


@pytest.mark.parametrize("cycles, state, decisions", [
    (0, None, None), (2.5, None, None), (True, None, None), (4, (0.0, 0.0, 1), None),
    (4, None, [1, 0, 1]), (4, None, [1, 0, 2, 0]),
])
def test_garbled_run_fails(cycles, state, decisions):
    with pytest.raises(MeasureError):
        model.simulate(ideal(), model.Inputs(0.7, 0.7, 0.055, 0.055), cycles, state, decisions=decisions)


@pytest.mark.parametrize("values", [(math.nan, 0.0, 1), (0.0, "0", 1), (0.0, 0.0, 2), (0.0, 0.0, -1),
                                    (0.0, 0.0, 1, 3), (0.0, 0.0, True)])
def test_garbled_state_fails(values):
    with pytest.raises(MeasureError):
        model.State(*values)


# ----------------------------------------------------------------------------
# Fits of the block runs
# ----------------------------------------------------------------------------

PATTERN = (1, 1, 0, 0, 0, 1, 0, 1, 0, 0)


def block_cycles(parameters, decisions, previous_start=0.08):
    """Cycles as the first-integrator run would show them, made from the model's own step."""
    inputs = model.Inputs(0.70, 0.70, 0.055, 0.055)
    ideal_one, ideal_zero = (charge / parameters.c_i1 for charge in model.ideal_charges(parameters, inputs))
    previous, output = [], previous_start
    measured, ideal_steps, reset = [], [], []
    for decision in decisions:
        after = model.simulate(parameters, inputs, 1, model.State(output, 0.0, decision), decisions=[decision]).int1_v[0]
        previous.append(output)
        reset.append(parameters.reset_gain_int1 * output + parameters.reset_offset_int1_v)
        measured.append(output - after)
        ideal_steps.append(ideal_one if decision else ideal_zero)
        output = after
    return {"decisions": np.array(decisions), "measured": np.array(measured), "ideal": np.array(ideal_steps),
            "previous": np.array(previous), "reset": np.array(reset)}


def test_fit_first_stage_known_answer():
    truth = ideal(gain_int1=840.0, c_sum_int1=0.8e-12, offset_int1_v=-0.9e-3, loss_int1_c=-0.45e-15,
                  settling_int1=2e-5, reset_offset_int1_v=2.5e-3)
    cycles = block_cycles(truth, PATTERN)
    found = model_runs.fit_first_stage(truth, truth.gain_int1, truth.settling_int1, cycles)
    assert found["c_sum_int1"] == pytest.approx(0.8e-12, rel=0.01)
    assert found["offset_int1_v"] == pytest.approx(-0.9e-3, rel=0.01)
    assert found["loss_int1_c"] == pytest.approx(-0.45e-15, rel=0.01)


def test_fit_first_stage_sign_of_offset_and_loss():
    for offset, loss in ((1e-3, 0.2e-15), (-1e-3, -0.2e-15), (1e-3, -0.2e-15)):
        truth = ideal(gain_int1=840.0, c_sum_int1=0.5e-12, offset_int1_v=offset, loss_int1_c=loss)
        found = model_runs.fit_first_stage(truth, truth.gain_int1, 0.0, block_cycles(truth, PATTERN))
        assert found["offset_int1_v"] == pytest.approx(offset, rel=0.01)
        assert found["loss_int1_c"] == pytest.approx(loss, rel=0.02)


def test_fit_first_stage_needs_both_decisions():
    truth = ideal(gain_int1=840.0)
    with pytest.raises(MeasureError):
        model_runs.fit_first_stage(truth, 840.0, 0.0, block_cycles(truth, [0, 0, 0, 0]))


def test_fit_reset_known_answer():
    previous = np.array([-0.20, -0.12, -0.04, 0.03, -0.10])
    slope, offset = model_runs.fit_reset(previous, 0.31 * previous + 2e-3)
    assert (slope, offset) == pytest.approx((0.31, 2e-3), abs=1e-9)


@pytest.mark.parametrize("previous, reset", [
    ([-0.1, 0.0, 0.1], [0.1, 0.0, -0.1]),          # slope below 0
    ([-0.1, 0.0, 0.1], [-0.12, 0.0, 0.12]),        # slope above 1
    ([-0.1, 0.1], [-0.03, 0.03]),                  # too few cycles
    ([0.0, 0.001, 0.002], [0.0, 0.0003, 0.0006]),  # no spread
])
def test_fit_reset_rejects_broken_runs(previous, reset):
    with pytest.raises(MeasureError):
        model_runs.fit_reset(previous, reset)


def test_opamp_gains_read_from_the_log(tmp_path, monkeypatch):
    monkeypatch.setattr(model_runs, "simulate", lambda *args: "gain_int1 = 843.91\ngain_int2 = 834.399\n")
    monkeypatch.setattr(model_runs, "fill", lambda *args: "")
    assert model_runs.opamp_gains(tmp_path, "h", "n", tmp_path) == {"gain_int1": 843.91, "gain_int2": 834.399}


@pytest.mark.parametrize("log", ["gain_int1 = 843.91\n", "gain_int1 = 843.91\ngain_int2 = failed\n",
                                 "gain_int1 = 843.91\ngain_int2 = nan\n", "gain_int1 = 0.5\ngain_int2 = 834\n"])
def test_opamp_gains_fail_on_a_missing_or_garbled_figure(tmp_path, monkeypatch, log):
    monkeypatch.setattr(model_runs, "simulate", lambda *args: log)
    monkeypatch.setattr(model_runs, "fill", lambda *args: "")
    with pytest.raises(MeasureError):
        model_runs.opamp_gains(tmp_path, "h", "n", tmp_path)


def test_parameters_are_plain_dataclass():
    assert {field.name for field in dataclasses.fields(model.Parameters)} >= set(IDEAL)


def second_stage_cycles(parameters, before, seconds, resets, previous):
    """Second-integrator cycles made from the model's own step."""
    p = parameters
    share, keep = model.transfer(p.gain_int2, p.c_i2, p.c_s2 + p.c_dac2, p.c_sum_int2)
    decisions = np.array(PATTERN[-len(before):])
    before = np.array(before)
    after = (keep * np.array(seconds) - share * (p.c_s2 * (np.array(resets) - np.array(previous)) / p.c_i2
             + p.c_dac2 * p.vdd / p.c_i2 * (2 * decisions - 1)) + p.offset_int2_v - p.memory_int2_v * (2 * before - 1))
    return {"decisions": decisions, "before": before, "second_before": np.array(seconds), "second": after,
            "reset": np.array(resets), "previous": np.array(previous)}


def test_fit_second_stage_known_answer():
    truth = ideal(gain_int2=830.0, c_sum_int2=340e-15, offset_int2_v=-0.2e-3, memory_int2_v=0.63e-3)
    cycles = second_stage_cycles(truth, [0, 0, 1, 0, 1, 0], [0.03, -0.02, 0.01, 0.05, -0.06, -0.01],
                                 [-0.01, 0.02, -0.03, 0.0, -0.05, -0.02], [-0.04, 0.07, -0.1, 0.01, -0.17, -0.09])
    found = model_runs.fit_second_stage(truth, cycles)
    assert found["offset_int2_v"] == pytest.approx(-0.2e-3, abs=1e-9)
    assert found["memory_int2_v"] == pytest.approx(0.63e-3, abs=1e-9)


def test_fit_second_stage_needs_both_decisions_before():
    truth = ideal(memory_int2_v=0.63e-3)
    cycles = second_stage_cycles(truth, [0, 0, 0], [0.03, -0.02, 0.01], [-0.01, 0.02, -0.03], [-0.04, 0.07, -0.1])
    with pytest.raises(MeasureError):
        model_runs.fit_second_stage(truth, cycles)


def test_comparator_check_passes_the_right_sign_in_both_orders():
    model_runs.check_comparator([0.05, -0.04, 0.001, 0.03], [1, 0, 0, None], 0.0)
    model_runs.check_comparator([-0.04, 0.05], [0, 1], 0.0)
    model_runs.check_comparator([0.004, -0.001], [1, 0], 1.5e-3)


@pytest.mark.parametrize("second, decided", [
    ([0.05, -0.04], [0, 1]),          # swapped sign
    ([0.05, -0.04], [1, 1]),          # one wrong
    ([0.05, 0.04], [1, 1]),           # one side only
])
def test_comparator_check_fails(second, decided):
    with pytest.raises(MeasureError):
        model_runs.check_comparator(second, decided, 0.0)


def front_end_sweep(vbe, dvbe):
    temps = np.arange(-40.0, 86.0, 5.0)
    return {"temp": temps, "vbe_a": np.full(temps.size, vbe), "vbe_b": np.full(temps.size, vbe),
            "dvbe_a": np.full(temps.size, dvbe), "dvbe_b": np.full(temps.size, dvbe)}


@pytest.mark.parametrize("vbe, dvbe", [(0.78, 0.042), (0.70, 0.055), (0.63, 0.066)])
def test_counted_decisions_follow_the_balance(vbe, dvbe):
    decisions = model_runs.counted_decisions(ideal(), front_end_sweep(vbe, dvbe), 27.0, model.State(0.0, 0.0))
    mu = mu_of(model.Inputs(vbe, vbe, dvbe, dvbe))
    assert len(decisions) == model_runs.COUNTED and set(decisions) == {0, 1}
    assert abs(sum(decisions) - mu * model_runs.COUNTED) < 2


def test_counted_decisions_bring_the_second_integrator_back():
    sweep = front_end_sweep(0.70, 0.055)
    high = model_runs.counted_decisions(ideal(), sweep, 27.0, model.State(0.0, 0.15, None, 0))
    low = model_runs.counted_decisions(ideal(), sweep, 27.0, model.State(0.0, -0.15, None, 1))
    assert high[:2] == (1, 1) and low[:2] == (0, 0)


# ----------------------------------------------------------------------------
# Block-run waveform
# ----------------------------------------------------------------------------

def block_waveform(pattern, settle=80e-9, points=4000):
    """Made-up waveform of the block run: emitters by the front-end table, both integrators' outputs and the comparator.

    The first integrator's output falls by 0.1 V a cycle with decision 1 and
    rises by 0.05 V with 0, settling with the time constant settle in phase
    2; in phase 1 it sits at 0.3 y + 2 mV. The second integrator's output is
    (-1)^k 30 mV in phase 1 of cycle k and 0.3 y2 in phase 2. The
    comparator shows y2 > 0 while clk is high.
    """
    period = model_runs.PERIOD
    cycles = len(pattern)
    time = np.linspace(0, cycles * period, cycles * points + 1)
    cycle = np.minimum((time / period).astype(int), cycles - 1)
    phase = time / period - cycle
    decision = np.array(pattern)[cycle]
    first_half = phase < 0.5

    held = np.concatenate([[0.0], np.cumsum([-0.1 if bit else 0.05 for bit in pattern])])
    before, after = held[cycle], held[cycle + 1]
    since = (phase - 0.5) * period
    output = np.where(first_half, 0.3 * before + 2e-3, after + (0.3 * before + 2e-3 - after) * np.exp(-since / settle))

    second_levels = 0.03 * (-1.0) ** np.arange(cycles)
    second = np.where(first_half, second_levels[cycle], 0.3 * second_levels[cycle])
    strobed = np.concatenate([[0.0], second_levels[:-1] > 0])[cycle]
    node_a = np.where(first_half, np.where(decision == 1, 0.0, 0.646), 0.700)
    node_b = np.where(first_half, 0.690, np.where(decision == 1, 0.0, 0.637))
    return {
        "time": time, "v(clk)": np.where(first_half, 1.2, 0.0), "v(dq)": 1.2 * decision,
        "v(dc)": np.where(first_half, 1.2 * strobed, 0.0), "v(a)": node_a, "v(b)": node_b,
        "v(y1p)": 0.6 + 0.5 * output, "v(y1n)": 0.6 - 0.5 * output,
        "v(y2p)": 0.6 + 0.5 * second, "v(y2n)": 0.6 - 0.5 * second,
    }, held


RATIOS = {("c_v", "a"): 0.1, ("c_v", "b"): 0.1, ("c_delta", "a"): 0.7, ("c_delta", "b"): 0.7}


def test_block_cycles_known_answers():
    pattern = model_runs.WAKE + PATTERN
    columns, held = block_waveform(pattern)
    cycles = model_runs.cycles_of(columns, RATIOS, pattern)
    counted = np.arange(len(model_runs.WAKE), len(pattern))
    assert list(cycles["decisions"]) == list(PATTERN)
    assert list(cycles["before"]) == [pattern[index - 1] for index in counted]
    assert cycles["reset"] == pytest.approx(0.3 * held[counted] + 2e-3, abs=1e-9)
    assert cycles["ideal"] == pytest.approx([0.1 * (0.700 + 0.690) if bit else -0.7 * (0.054 + 0.053) for bit in PATTERN])

    # Each phase 2 ends short of its final value by the share left of the
    # exponential, and the settling is that shortfall over the step.
    left = np.exp(-(0.5 * model_runs.PERIOD - model_runs.GUARD) / 80e-9)
    ends = held[1:] + (0.3 * held[:-1] + 2e-3 - held[1:]) * left
    assert cycles["previous"] == pytest.approx(ends[counted - 1], abs=1e-7)
    assert cycles["measured"] == pytest.approx(ends[counted - 1] - ends[counted], abs=1e-7)
    shortfall = (held[counted + 1] - ends[counted]) / (ends[counted] - ends[counted - 1])
    assert cycles["settling"] == pytest.approx(shortfall, rel=1e-3)
    assert np.all(np.abs(cycles["settling"]) > 5e-4)

    # second integrator and comparator
    levels = 0.03 * (-1.0) ** counted
    assert cycles["second"] == pytest.approx(levels, abs=1e-9)
    assert cycles["second_before"] == pytest.approx(-levels, abs=1e-9)
    assert cycles["second_reset"] == pytest.approx(0.3 * levels, abs=1e-9)
    assert cycles["decided"][:-1] == [int(level > 0) for level in levels[:-1]] and cycles["decided"][-1] is None


# ----------------------------------------------------------------------------
# Settling of one phase 2
# ----------------------------------------------------------------------------
# Three samples 100 ns apart at the end of a 0.1 V step that starts 480 ns
# before the last one.


def phase_two(shape):
    step = model_runs.SETTLE_STEP
    start = 480e-9
    return [0.0] + [shape(start - lag * step) for lag in (2, 1, 0)]


def test_settling_of_a_clean_exponential():
    tau = 60e-9
    found = model_runs.settling_of(*phase_two(lambda t: 0.1 * (1 - math.exp(-t / tau))))
    left = math.exp(-480e-9 / tau)
    assert found == pytest.approx(left / (1 - left), rel=1e-6)
    # the same step downward keeps its sign of shortfall
    assert model_runs.settling_of(*phase_two(lambda t: -0.1 * (1 - math.exp(-t / tau)))) == pytest.approx(found, rel=1e-6)


def test_settling_of_a_ringing_step_fails():
    shape = lambda t: 0.1 * (1 - math.exp(-t / 150e-9) * math.cos(2 * math.pi * t / 160e-9))
    with pytest.raises(MeasureError):
        model_runs.settling_of(*phase_two(shape))


def test_settling_of_a_settled_step_that_drifts():
    # settled within a ppm, then drifting back at 0.2 uV per 100 ns: the
    # increments turn, and the last one over the step is the figure
    shape = lambda t: 0.1 * (1 - math.exp(-t / 20e-9)) - 2e-6 * t / 1e-6
    samples = phase_two(shape)
    found = model_runs.settling_of(*samples)
    assert found == pytest.approx((samples[3] - samples[2]) / (samples[3] - samples[0]), rel=1e-9)
    assert -3e-6 < found < 0


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_step_that_overshoots_and_returns(sign):
    # 40 ppm short 200 ns before the end, 3 ppm over 100 ns later, then back
    samples = [0.0, sign * 0.1 * (1 - 40e-6), sign * 0.1 * (1 + 3e-6), sign * 0.1]
    assert model_runs.settling_of(*samples) == pytest.approx(-3e-6, rel=1e-3)


def test_settling_of_a_ring_above_the_floor_fails():
    # the same turn with 20 ppm still moving in the last 100 ns
    with pytest.raises(MeasureError):
        model_runs.settling_of(0.0, 0.1 * (1 - 40e-6), 0.1 * (1 + 20e-6), 0.1)


@pytest.mark.parametrize("per_step", [12e-6, -12e-6])
def test_settling_of_a_settled_step_that_drifts_steadily(per_step):
    # settled, then drifting by 12 ppm of the step every 100 ns
    samples = [0.0, 0.1 * (1 - 2 * per_step), 0.1 * (1 - per_step), 0.1]
    assert model_runs.settling_of(*samples) == pytest.approx(per_step, rel=1e-6)


def test_settling_of_a_fast_drift_fails():
    with pytest.raises(MeasureError):
        model_runs.settling_of(0.0, 0.1 * (1 - 4e-4), 0.1 * (1 - 2e-4), 0.1)


def test_settling_of_a_slewing_step_fails():
    # still on its ramp at 0.2 V/us, and a ramp that has just ended
    with pytest.raises(MeasureError):
        model_runs.settling_of(*phase_two(lambda t: 0.2e6 * t))
    with pytest.raises(MeasureError):
        model_runs.settling_of(*phase_two(lambda t: 0.1 * min(t / 420e-9, 1.0) + 1e-6 * t / 480e-9))


@pytest.mark.parametrize("samples", [(0.0, 0.1, 0.1, 0.0), (0.0, 0.05, math.nan, 0.1)])
def test_settling_of_a_broken_step_fails(samples):
    with pytest.raises(MeasureError):
        model_runs.settling_of(*samples)


def test_block_cycles_settled_output_reads_no_settling():
    pattern = model_runs.WAKE + PATTERN
    cycles = model_runs.cycles_of(block_waveform(pattern, settle=5e-9)[0], RATIOS, pattern)
    assert np.max(np.abs(cycles["settling"])) < 1e-9


@pytest.mark.parametrize("damage", ["register", "comparator"])
def test_block_cycles_fail_on_a_broken_run(damage):
    pattern = model_runs.WAKE + PATTERN
    columns, _ = block_waveform(pattern)
    if damage == "register":
        columns["v(dq)"] = 1.2 - columns["v(dq)"]
    else:
        del columns["v(dc)"]
    with pytest.raises(MeasureError):
        model_runs.cycles_of(columns, RATIOS, pattern)
