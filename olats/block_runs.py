# ----------------------------------------------------------------------------
# block_runs.py    Front-end sweep and integrator runs of the benches
# ----------------------------------------------------------------------------

import re

import numpy as np

from . import trim
from .measure import CMIM_SIDES, CMIM_TYPICAL, MeasureError, bits, cmim_law, column, read_wrdata, sample
from .netlist import integrating_capacitors, sampling_capacitors
from .spice import fill, simulate

SWEEP_DECK = "benches/trim_sweep.sp"
CAPACITOR_DECK = "benches/model_cap.sp"

SWEEP_STEP = 5.0

# Clock and decision timing
# Cycle 0 starts at the first rising clk edge, and pd_n is released 50 ns
# later. Each output is sampled GUARD before the end of its phase.
PERIOD = 976.5625e-9
EDGE_DELAY = 1e-9
EDGE = 0.3e-9
GUARD = 2e-9

CAPACITOR = re.compile(r"(?m)^cmim_(small|large) = (\S+)\s*$")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def decision_wave(decisions, level="{vddd}"):
    """PWL points of d, one decision a cycle: each change 1 ns after the rising clk edge that opens its cycle."""
    points = ["0 0"]
    for cycle in range(1, len(decisions)):
        before, after = decisions[cycle - 1], decisions[cycle]
        if before != after:
            start = cycle * PERIOD + EDGE_DELAY
            points.append(f"{start:.6e} {'0' if before == 0 else level}")
            points.append(f"{start + EDGE:.6e} {'0' if after == 0 else level}")
    return " ".join(points)


def printed(log, pattern, names, deck):
    """Named numbers that a deck printed, failing on any that is missing or garbled."""
    found = dict(pattern.findall(log))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise MeasureError(f"{deck} printed no number for {name}") from None
    return values


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def capacitor_law(folder, header, root):
    """Area and perimeter capacitance of cap_cmim at the corner of header, from two squares."""
    small, large = CMIM_SIDES
    log = simulate(folder, "model_cap", fill(root / CAPACITOR_DECK, {"HEADER": header, "SMALL": f"{small:g}",
                                                                       "LARGE": f"{large:g}"}))
    values = printed(log, CAPACITOR, ("small", "large"), "model_cap")
    return cmim_law(values["small"], values["large"])


def ratios_of(text, law=CMIM_TYPICAL):
    """Each sampling capacitor over the integrating capacitor, with the cap_cmim law of the corner."""
    sampling = sampling_capacitors(text, law=law)
    integrating = integrating_capacitors(text, law=law)
    c_i1 = 0.5 * (integrating["y1p"] + integrating["y1n"])
    return {key: value / c_i1 for key, value in sampling.items()}


# ----------------------------------------------------------------------------
# Front-end sweep
# ----------------------------------------------------------------------------

def front_end_sweep(folder, header, netlist, root, step=SWEEP_STEP):
    simulate(folder, "trim_sweep", fill(root / SWEEP_DECK, {"HEADER": header, "NETLIST": netlist, "STEP": step}))
    return read_sweep(folder)


def read_sweep(folder):
    states, scales = [], []
    for state in (0, 1):
        columns = read_wrdata(folder / f"sweep_state{state}.dat", scale="temp-sweep")
        states.append((column(columns, "v(a)"), column(columns, "v(b)")))
        scales.append(column(columns, "temp-sweep"))
    if not np.array_equal(*scales):
        raise MeasureError("the two front-end sweeps differ in temperature")
    return trim.front_end(scales[0], *states)


# ----------------------------------------------------------------------------
# Integrator cycles
# ----------------------------------------------------------------------------

def cycle_charges(columns, ratios, cycles, pattern):
    """Decision, measured charge and ideal charge of each counted cycle; pattern gives the decision of a cycle."""
    time = column(columns, "time")
    swing = float(np.max(column(columns, "v(clk)")))
    ends_one = np.array([(cycle + 0.5) * PERIOD - GUARD for cycle in cycles])
    ends_two = np.array([(cycle + 1) * PERIOD - GUARD for cycle in cycles])
    middles = np.array([(cycle + 0.75) * PERIOD for cycle in cycles])

    # decisions as the register holds them
    held = bits(time, column(columns, "v(dq)"), middles, 0.3 * swing, 0.7 * swing)
    wanted = np.array([pattern(cycle) for cycle in cycles])
    if np.any(held != wanted):
        raise MeasureError(f"the register holds {list(held)}, not the decisions {list(wanted)}")

    # output steps, phase-2 end against the one before
    difference = column(columns, "v(y1p)") - column(columns, "v(y1n)")
    before = sample(time, difference, ends_two - PERIOD)
    after = sample(time, difference, ends_two)
    measured = -(after - before)

    # emitter steps of the same cycle
    step_a = sample(time, column(columns, "v(a)"), ends_two) - sample(time, column(columns, "v(a)"), ends_one)
    step_b = sample(time, column(columns, "v(b)"), ends_two) - sample(time, column(columns, "v(b)"), ends_one)
    ideal = np.array([trim.ideal_step(ratios, choice, a, b) for choice, a, b in zip(wanted, step_a, step_b)])

    # VBE of A at eight units, for the same-draw check
    vbe_a = float(np.mean(sample(time, column(columns, "v(a)"), ends_two)))
    return wanted, measured, ideal, vbe_a
