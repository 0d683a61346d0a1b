# ----------------------------------------------------------------------------
# trim.py    Charge balance and temperature trim
# ----------------------------------------------------------------------------

import numpy as np

from .measure import MeasureError

LOW, HIGH = -40.0, 85.0
LEAST_POINTS = 11

# Trim temperatures
# The two-point trim is taken at the ends of the range, -40 C and 85 C, so
# that no temperature of the range is read by extrapolation. The charge lost
# per reset grows steeply toward 85 C, and a trim at 25 C and 85 C carried
# its slope down to -40 C (design notes, section 7). The one-point trim is
# taken at 25 C, the room insertion of a tester, which needs no chamber.
# Both must be points of the sweep, so that no interpolation enters the
# trim.
TRIM_TWO_POINT = (-40.0, 85.0)
TRIM_ONE_POINT = 25.0

# A measured charge that is off its ideal by more than this share is a
# broken run or a broken measurement, never a circuit error. The opamp
# offsets of a mismatch sample move the small decision-0 charge by up to
# about a quarter, and the trim figure must carry that error, so the bound
# only catches a factor of 2 or a swapped sign.
LARGEST_ERROR_SHARE = 0.5


# ----------------------------------------------------------------------------
# Front-end sweep
# ----------------------------------------------------------------------------

def front_end(temps, state0, state1):
    """VBE at eight units and dVBE of both diodes over temperature.

    state0 holds (A, B) with A on one unit and B on eight, state1 with A on
    eight and B on one, each sampled at temps.
    """
    temps = np.asarray(temps, dtype=float)
    arrays = [np.asarray(node, dtype=float) for node in (*state0, *state1)]
    if temps.ndim != 1 or temps.size < LEAST_POINTS:
        raise MeasureError(f"the sweep has {temps.size} temperatures; {LEAST_POINTS} or more are needed")
    if any(node.shape != temps.shape for node in arrays):
        raise MeasureError("the sweep's node voltages and temperatures differ in length")
    if not all(np.all(np.isfinite(values)) for values in (temps, *arrays)):
        raise MeasureError("the sweep holds nan or inf")
    if np.any(np.diff(temps) <= 0):
        raise MeasureError("the sweep's temperatures do not rise")
    if temps[0] > LOW or temps[-1] < HIGH:
        raise MeasureError(f"the sweep covers {temps[0]:g} to {temps[-1]:g} C, not {LOW:g} to {HIGH:g} C")
    a1, b8, a8, b1 = arrays
    sweep = {"temp": temps, "vbe_a": a8, "vbe_b": b8, "dvbe_a": a8 - a1, "dvbe_b": b8 - b1}
    if np.any(a8 <= 0) or np.any(b8 <= 0) or np.any(sweep["dvbe_a"] <= 0) or np.any(sweep["dvbe_b"] <= 0):
        raise MeasureError("VBE and dVBE must be positive over the whole sweep")
    return sweep


# ----------------------------------------------------------------------------
# Charges
# ----------------------------------------------------------------------------
# Charges are in units of C_I1 volts, taken positive into the integrator, so
# q = -(step of y1p - y1n). Decision 1 integrates C_V (VBE_A + VBE_B) and
# decision 0 integrates -C_DELTA (dVBE_A + dVBE_B).

def ideal_charges(ratios, sweep):
    """(q1, q0) over the sweep. ratios maps ("c_v" or "c_delta", "a" or "b") to that capacitor over C_I1."""
    q1 = ratios[("c_v", "a")] * sweep["vbe_a"] + ratios[("c_v", "b")] * sweep["vbe_b"]
    q0 = -(ratios[("c_delta", "a")] * sweep["dvbe_a"] + ratios[("c_delta", "b")] * sweep["dvbe_b"])
    return q1, q0


def ideal_step(ratios, decision, step_a, step_b):
    """Ideal charge of one cycle from the emitter steps (phase 2 less phase 1) of the same cycle."""
    if decision == 1:
        return ratios[("c_v", "a")] * step_a - ratios[("c_v", "b")] * step_b
    return -(ratios[("c_delta", "a")] * step_a - ratios[("c_delta", "b")] * step_b)


def check_charges(decisions, measured, ideal):
    decisions = np.asarray(decisions)
    measured = np.asarray(measured, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if not (decisions.shape == measured.shape == ideal.shape) or decisions.ndim != 1:
        raise MeasureError("decisions and charges differ in length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(ideal))):
        raise MeasureError("a charge is nan or inf")
    for decision in (1, 0):
        chosen = decisions == decision
        if not chosen.any():
            raise MeasureError(f"no cycle with decision {decision}")
        share = np.abs(measured[chosen] - ideal[chosen]) / np.abs(ideal[chosen])
        if np.any(share > LARGEST_ERROR_SHARE):
            raise MeasureError(f"a decision-{decision} charge is {share.max():.2f} of its ideal off, a broken run or sign")
    return decisions, measured - ideal


def zero_after(decisions, previous, measured, ideal):
    """Mean error charge of decision 0 after a decision 0 and after a 1, as {0: e, 1: e}."""
    decisions, error = check_charges(decisions, measured, ideal)
    previous = np.asarray(previous)
    if previous.shape != decisions.shape:
        raise MeasureError("the decisions before the counted cycles differ in length")
    if not np.all((previous == 0) | (previous == 1)):
        raise MeasureError("decisions must be 0 or 1")
    found = {}
    for before in (0, 1):
        chosen = (decisions == 0) & (previous == before)
        if not chosen.any():
            raise MeasureError(f"no decision 0 after a decision {before}")
        found[before] = float(np.mean(error[chosen]))
    return found


def error_charges(decisions, measured, ideal, previous=None):
    """Mean measured less ideal charge of each decision, as {1: e1, 0: e0}.

    With previous, the decision of the cycle before each counted one, e0 is
    the mean of the decision-0 errors after a 0 and after a 1, each case
    weighed once.
    """
    decisions, error = check_charges(decisions, measured, ideal)
    errors = {1: float(np.mean(error[decisions == 1]))}
    if previous is None:
        errors[0] = float(np.mean(error[decisions == 0]))
    else:
        after = zero_after(decisions, previous, measured, ideal)
        errors[0] = 0.5 * (after[0] + after[1])
    return errors


def spread_errors(temps, at, errors):
    """Error charges known at the temperatures at, spread over temps by straight lines between them."""
    at = np.asarray(at, dtype=float)
    if at.size < 2 or np.any(np.diff(at) <= 0):
        raise MeasureError("error charges need two or more rising temperatures")
    if at[0] > temps[0] or at[-1] < temps[-1]:
        raise MeasureError("the error charges do not cover the sweep")
    return np.interp(temps, at, np.asarray(errors, dtype=float))


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
# The reading is T_est = gain mu + offset, with mu linear in the PTAT ratio.

def mu_at(temps, mu, temp):
    found = np.flatnonzero(np.abs(np.asarray(temps) - temp) < 1e-6)
    if found.size != 1:
        raise MeasureError(f"trim temperature {temp:g} C is not a point of the sweep")
    return float(np.asarray(mu)[found[0]])


def two_point(temps, mu, trim_temps):
    """Gain and offset that read both trim temperatures exactly."""
    first, second = sorted(float(temp) for temp in trim_temps)
    if second - first < 10:
        raise MeasureError("the trim temperatures must lie 10 C or more apart")
    mu_first, mu_second = mu_at(temps, mu, first), mu_at(temps, mu, second)
    if mu_second == mu_first:
        raise MeasureError("the density does not move between the trim temperatures")
    gain = (second - first) / (mu_second - mu_first)
    return gain, first - gain * mu_first


def one_point(temps, mu, trim_temp, gain):
    """Offset that reads the trim temperature exactly with a fixed gain."""
    return gain, trim_temp - gain * mu_at(temps, mu, trim_temp)


def worst_error(temps, mu, gain, offset):
    """Largest absolute error of the reading over the sweep, and its temperature."""
    error = gain * np.asarray(mu) + offset - np.asarray(temps)
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), float(temps[worst])
