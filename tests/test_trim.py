# ----------------------------------------------------------------------------
# test_trim.py    Known answers for the charge balance and trim
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from olats import trim, trim_bench
from olats.measure import MeasureError
from olats.model import balance

TEMPS = np.arange(-40.0, 85.0 + 1e-9, 2.5)
RATIOS = {("c_v", "a"): 0.1, ("c_v", "b"): 0.1, ("c_delta", "a"): 0.7, ("c_delta", "b"): 0.7}


def diode_states(temps=TEMPS):
    """Sweep columns of a made-up front end: VBE falls 1.8 mV/K, dVBE is PTAT."""
    kelvin = np.asarray(temps) + 273.15
    vbe8 = 0.70 - 1.8e-3 * (kelvin - 300.15)
    dvbe = 0.0537 * kelvin / 300.15
    state0 = (vbe8 - dvbe, vbe8 - 0.005)
    state1 = (vbe8, vbe8 - 0.005 - dvbe * 1.01)
    return state0, state1


# ----------------------------------------------------------------------------
# Front-end sweep
# ----------------------------------------------------------------------------


def test_front_end_known_values():
    sweep = trim.front_end(TEMPS, *diode_states())
    kelvin = TEMPS + 273.15
    assert sweep["dvbe_a"] == pytest.approx(0.0537 * kelvin / 300.15)
    assert sweep["dvbe_b"] == pytest.approx(0.0537 * kelvin / 300.15 * 1.01)
    assert sweep["vbe_b"] == pytest.approx(0.70 - 1.8e-3 * (kelvin - 300.15) - 0.005)


@pytest.mark.parametrize("damage", ["nan", "short", "few", "falling", "length", "swapped"])
def test_garbled_sweep_fails(damage):
    temps = TEMPS.copy()
    state0, state1 = diode_states()
    if damage == "nan":
        state0 = (state0[0].copy(), state0[1])
        state0[0][7] = np.nan
    elif damage == "short":
        keep = temps <= 60
        temps, state0, state1 = temps[keep], [s[keep] for s in state0], [s[keep] for s in state1]
    elif damage == "few":
        temps = np.linspace(-40, 85, 6)
        state0, state1 = diode_states(temps)
    elif damage == "falling":
        temps = temps[::-1]
    elif damage == "length":
        state1 = (state1[0][:-1], state1[1])
    elif damage == "swapped":
        state0, state1 = state1, state0
    with pytest.raises(MeasureError):
        trim.front_end(temps, state0, state1)


# ----------------------------------------------------------------------------
# Charges and balance
# ----------------------------------------------------------------------------


def test_ideal_charges_and_density_known_answer():
    sweep = trim.front_end(TEMPS, *diode_states())
    q1, q0 = trim.ideal_charges(RATIOS, sweep)
    assert q1 == pytest.approx(0.1 * (sweep["vbe_a"] + sweep["vbe_b"]))
    assert q0 == pytest.approx(-0.7 * (sweep["dvbe_a"] + sweep["dvbe_b"]))
    expected = 0.7 * (sweep["dvbe_a"] + sweep["dvbe_b"])
    expected = expected / (expected + 0.1 * (sweep["vbe_a"] + sweep["vbe_b"]))
    assert balance(q1, q0) == pytest.approx(expected, rel=1e-12)


def test_density_of_simple_charges():
    # 0.14 against -0.06: mu = 0.06 / 0.2
    assert balance(0.14, -0.06) == pytest.approx(0.3)
    assert balance(0.14, -0.12) == pytest.approx(0.12 / 0.26)
    assert balance(0.28, -0.06) == pytest.approx(0.06 / 0.34)


@pytest.mark.parametrize("q1, q0", [(-0.14, -0.06), (0.14, 0.06), (-0.14, 0.06)])
def test_density_rejects_swapped_signs(q1, q0):
    with pytest.raises(MeasureError):
        balance(q1, q0)


def test_ideal_step_signs():
    # decision 1: A rises from ground to VBE, B falls from VBE to ground
    assert trim.ideal_step(RATIOS, 1, 0.70, -0.69) == pytest.approx(0.1 * 1.39)
    # decision 0: A rises by dVBE, B falls by dVBE
    assert trim.ideal_step(RATIOS, 0, 0.054, -0.055) == pytest.approx(-0.7 * 0.109)


def test_error_charges_known_answer():
    decisions = [1, 0, 0, 1, 0]
    ideal = np.array([0.14, -0.077, -0.077, 0.14, -0.077])
    measured = ideal + np.array([-2e-4, 1e-4, 3e-4, -4e-4, 2e-4])
    errors = trim.error_charges(decisions, measured, ideal)
    assert errors[1] == pytest.approx(-3e-4)
    assert errors[0] == pytest.approx(2e-4)


@pytest.mark.parametrize("damage", ["double", "sign"])
def test_error_charges_catch_a_broken_charge(damage):
    decisions = [1, 0, 0, 1]
    ideal = np.array([0.14, -0.077, -0.077, 0.14])
    measured = ideal.copy()
    measured[1] = 2 * ideal[1] if damage == "double" else -ideal[1]
    with pytest.raises(MeasureError):
        trim.error_charges(decisions, measured, ideal)


def test_error_charges_keep_an_offset_error():
    decisions = [1, 0, 0, 1]
    ideal = np.array([0.14, -0.077, -0.077, 0.14])
    measured = ideal * np.array([1.05, 0.78, 0.78, 1.05])
    errors = trim.error_charges(decisions, measured, ideal)
    assert errors[0] == pytest.approx(0.22 * 0.077)
    assert errors[1] == pytest.approx(0.05 * 0.14)


def test_zero_after_each_decision_known_answer():
    decisions = [0, 0, 1, 0]
    previous = [1, 0, 0, 0]
    ideal = np.array([-0.077, -0.077, 0.14, -0.077])
    measured = ideal + np.array([4e-4, 1e-4, -2e-4, 3e-4])
    after = trim.zero_after(decisions, previous, measured, ideal)
    assert after[1] == pytest.approx(4e-4)
    assert after[0] == pytest.approx(2e-4)
    # each case weighed once, not each cycle
    errors = trim.error_charges(decisions, measured, ideal, previous)
    assert errors[0] == pytest.approx(3e-4)
    assert errors[1] == pytest.approx(-2e-4)
    # swapped history swaps the cases
    swapped = trim.zero_after(decisions, [0, 1, 1, 1], measured, ideal)
    assert swapped[0] == pytest.approx(4e-4) and swapped[1] == pytest.approx(2e-4)


@pytest.mark.parametrize("previous", [[1, 1, 0], [0, 0, 0], [1, 0], [1, 2, 0]], ids=["no_zero_after_zero", "no_zero_after_one", "length", "not_a_bit"])
def test_zero_after_needs_both_cases(previous):
    decisions = [0, 0, 1]
    ideal = np.array([-0.077, -0.077, 0.14])
    with pytest.raises(MeasureError):
        trim.zero_after(decisions, previous, ideal, ideal)
    with pytest.raises(MeasureError):
        trim.error_charges(decisions, ideal, ideal, previous)


def test_counted_cycles_hold_zero_after_both_decisions():
    cycles = range(trim_bench.WAKE_CYCLES, len(trim_bench.DECISIONS))
    pairs = [(trim_bench.decision(cycle - 1), trim_bench.decision(cycle)) for cycle in cycles]
    assert (1, 0) in pairs and (0, 0) in pairs
    assert any(after == 1 for _, after in pairs)
    assert trim_bench.decision(0) == 0
    with pytest.raises(MeasureError):
        trim_bench.decision(len(trim_bench.DECISIONS))


def test_error_charges_need_both_decisions():
    with pytest.raises(MeasureError):
        trim.error_charges([0, 0], [-0.077, -0.077], [-0.077, -0.077])


def test_five_run_temperatures_follow_an_exponential_leak():
    # A leak that doubles every 20 C, 1 at 85 C: straight lines through
    # -40, 27 and 85 C miss it by 0.21 near 60 C, those through the five run
    # temperatures by 0.08 near 72 C.
    def leak(temps):
        return 2.0 ** ((np.asarray(temps, dtype=float) - 85.0) / 20.0)
    three = trim.spread_errors(TEMPS, (-40.0, 27.0, 85.0), leak([-40.0, 27.0, 85.0]))
    five = trim.spread_errors(TEMPS, trim_bench.RUN_TEMPS, leak(trim_bench.RUN_TEMPS))
    assert np.max(np.abs(three - leak(TEMPS))) == pytest.approx(0.206, abs=0.002)
    assert np.max(np.abs(five - leak(TEMPS))) == pytest.approx(0.082, abs=0.002)
    assert trim_bench.RUN_TEMPS == (-40.0, 0.0, 27.0, 55.0, 85.0)


def test_typical_gain_error_known_answer():
    assert trim_bench.typical_gain_error(844.8, 849.6) == pytest.approx(4.8 / 849.6 * 100)
    assert trim_bench.typical_gain_error(851.3, 849.6) == pytest.approx(1.7 / 849.6 * 100)
    for committed, gain in ((844.8, float("nan")), (844.8, 0.0), (float("inf"), 849.6)):
        with pytest.raises(MeasureError):
            trim_bench.typical_gain_error(committed, gain)


def test_spread_errors_straight_lines():
    spread = trim.spread_errors(TEMPS, (-40.0, 27.0, 85.0), (0.0, 6.7e-4, 1.25e-3))
    assert spread[TEMPS == -40.0] == pytest.approx(0.0)
    assert spread[TEMPS == 27.5] == pytest.approx(6.7e-4 + 0.5 * (1.25e-3 - 6.7e-4) / 58)
    with pytest.raises(MeasureError):
        trim.spread_errors(TEMPS, (-40.0, 27.0), (0.0, 1e-4))


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------


def test_linear_reading_trims_to_zero():
    mu = (TEMPS + 273.15) / 850
    for points in ((25.0, 85.0), (85.0, 25.0), (-40.0, 85.0)):
        gain, offset = trim.two_point(TEMPS, mu, points)
        assert gain == pytest.approx(850)
        assert trim.worst_error(TEMPS, mu, gain, offset)[0] == pytest.approx(0, abs=1e-9)


def test_quadratic_leaves_its_residual():
    # mu = k (T + c (T - T1)(T - T2)) reads T + c (T - T1)(T - T2) after the trim
    curvature, k = 2e-4, 1 / 850
    for first, second in ((25.0, 85.0), (-40.0, 85.0)):
        mu = k * (TEMPS + curvature * (TEMPS - first) * (TEMPS - second))
        expected = np.max(np.abs(curvature * (TEMPS - first) * (TEMPS - second)))
        for points in ((first, second), (second, first)):
            gain, offset = trim.two_point(TEMPS, mu, points)
            assert gain == pytest.approx(850)
            worst, where = trim.worst_error(TEMPS, mu, gain, offset)
            assert worst == pytest.approx(expected, rel=1e-9)
    # ends of the range: the largest residual is mid-way, c * 62.5^2
    assert worst == pytest.approx(curvature * 62.5 ** 2, rel=1e-9)
    assert where == pytest.approx(22.5)


def test_worst_error_picks_either_sign():
    temps = np.array([0.0, 10.0, 20.0])
    assert trim.worst_error(temps, np.array([0.0, 0.5, 1.0]), 20.0, 0.0) == (0.0, 0.0)
    assert trim.worst_error(temps, np.array([0.0, 0.6, 1.0]), 20.0, 0.0)[0] == pytest.approx(2.0)
    assert trim.worst_error(temps, np.array([0.0, 0.4, 1.0]), 20.0, 0.0)[0] == pytest.approx(2.0)
    assert trim.worst_error(temps, np.array([0.0, 0.4, 1.15]), 20.0, 0.0) == (pytest.approx(3.0), 20.0)


def test_one_point_keeps_the_gain():
    mu = (TEMPS + 273.15) / 850
    gain, offset = trim.one_point(TEMPS, mu, 25.0, 850.0 * 1.01)
    assert gain == 850.0 * 1.01
    worst, where = trim.worst_error(TEMPS, mu, gain, offset)
    assert worst == pytest.approx(0.01 * 65)
    assert where == -40.0


def test_trim_temperature_outside_or_too_close_fails():
    mu = (TEMPS + 273.15) / 850
    with pytest.raises(MeasureError):
        trim.two_point(TEMPS, mu, (27.0, 100.0))
    with pytest.raises(MeasureError):
        trim.two_point(TEMPS, mu, (25.0, 30.0))
    with pytest.raises(MeasureError):
        trim.two_point(TEMPS, mu, (26.0, 85.0))
    with pytest.raises(MeasureError):
        trim.one_point(TEMPS, mu, -50.0, 850.0)
