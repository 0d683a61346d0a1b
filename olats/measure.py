# ----------------------------------------------------------------------------
# measure.py    Waveform measurements for the OLATS benches
# ----------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not names or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has rows of other lengths than its {len(names)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    rising = columns.get(scale)
    if rising is None or np.any(np.diff(rising) <= 0):
        raise MeasureError(f"{path} has no rising {scale} column")
    return columns


def column(columns, name):
    if name.lower() not in columns:
        raise MeasureError(f"the waveform has no column {name}; it has {', '.join(sorted(columns))}")
    return columns[name.lower()]


# ----------------------------------------------------------------------------
# Edges and samples
# ----------------------------------------------------------------------------

def edges(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = signal[found], signal[found + 1]
    return time[found] + (level - start) / (stop - start) * (time[found + 1] - time[found])


def sample(time, signal, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(at, time, signal)


def bits(time, signal, at, low, high):
    """Logic levels at the given times; a level between low and high fails."""
    values = sample(time, signal, at)
    middle = (values > low) & (values < high)
    if np.any(middle):
        raise MeasureError(f"{int(middle.sum())} samples lie between the logic levels {low:g} and {high:g}")
    return (values >= high).astype(int)


# ----------------------------------------------------------------------------
# Charge balance
# ----------------------------------------------------------------------------

def charge_balance(c_v, c_delta, vbe, dvbe):
    """Density at which the C_V*VBE and C_DELTA*dVBE charges cancel."""
    if min(c_v, c_delta) <= 0 or vbe <= 0 or dvbe <= 0:
        raise MeasureError("capacitors, VBE and dVBE must be positive")
    return c_delta * dvbe / (c_v * vbe + c_delta * dvbe)


def density(decisions):
    decisions = np.asarray(decisions)
    if decisions.size == 0:
        raise MeasureError("no decisions to count")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    return float(decisions.mean())


def mean_power(time, pairs, start, stop):
    """Average of the sum of v*i over [start, stop]; each pair is (supply voltage, current out of the source)."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("the power window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    window = time[inside]
    total = 0.0
    for volts, amps in pairs:
        total += np.trapezoid(volts[inside] * amps[inside], window) if hasattr(np, "trapezoid") else np.trapz(volts[inside] * amps[inside], window)
    return total / (window[-1] - window[0])


def worst_low(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the lowest of")
    return float(values.min())


def wake_time(time, release, ends, nodes, tolerance):
    """Time from release to the first phase end from which every node stays within tolerance of its final value in the same state.

    nodes holds one (signal, states) pair a node, with one state a phase end.
    The final value of a state is the node's sample at the last end in it,
    so that end is within tolerance by definition. Each node must show one
    more end within tolerance from the settled end on, or the run is too
    short to tell.
    """
    ends = np.asarray(ends, dtype=float)
    if ends.size == 0 or np.any(np.diff(ends) <= 0) or ends[0] <= release:
        raise MeasureError("the phase ends must rise and follow the release")
    if not tolerance > 0:
        raise MeasureError("the wake tolerance must be positive")
    if not nodes:
        raise MeasureError("no node to wait for")
    settled = 0
    references = []
    for signal, states in nodes:
        if len(states) != ends.size:
            raise MeasureError(f"{len(states)} states for {ends.size} phase ends")
        values = sample(time, signal, ends)
        if not np.all(np.isfinite(values)):
            raise MeasureError("a node is nan or inf at a phase end")
        last = {state: index for index, state in enumerate(states)}
        final = np.array([values[last[state]] for state in states])
        away = np.flatnonzero(np.abs(values - final) > tolerance)
        if away.size:
            settled = max(settled, int(away[-1]) + 1)
        references.append(set(last.values()))

    # every node needs an end in the band that is not its own reference
    for reference in references:
        if all(index in reference for index in range(settled, ends.size)):
            raise MeasureError("no phase end after the last one off the final value shows a node settled")
    return float(ends[settled] - release)


# cap_cmim at the kit's typical corner, area (F/um^2) and perimeter (F/um)
CMIM_TYPICAL = (1.5e-15, 40e-18)

# Squares of the capacitor run, side in um
CMIM_SIDES = (10.0, 40.0)


def cmim_farads(width, length, law=CMIM_TYPICAL):
    """cap_cmim value from drawn size in um, with the area and perimeter capacitance of law."""
    if width <= 0 or length <= 0:
        raise MeasureError("a capacitor needs a positive size")
    area, perimeter = law
    return area * width * length + perimeter * 2 * (width + length)


def cmim_law(small, large, sides=CMIM_SIDES):
    """Area and perimeter capacitance from two measured squares of the given sides.

    A corner of the kit moves both by tens of percent at most, so a law
    outside half to twice the typical one is a broken run.
    """
    values = (small, large)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"measured capacitors {small!r} and {large!r} must be positive numbers")
    (first, second) = sides
    matrix = np.array([[first**2, 4 * first], [second**2, 4 * second]])
    area, perimeter = np.linalg.solve(matrix, np.array(values, dtype=float))
    for found, typical, name in ((area, CMIM_TYPICAL[0], "area"), (perimeter, CMIM_TYPICAL[1], "perimeter")):
        if not 0.5 * typical <= found <= 2 * typical:
            raise MeasureError(f"the measured cap_cmim {name} capacitance is {found:.4g}, not near {typical:.4g}")
    return float(area), float(perimeter)


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{what} is not a number")
    return value
