# ----------------------------------------------------------------------------
# top_post.py    Figures of the whole-circuit transient
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

from . import model
from .measure import MeasureError, bits, charge_balance, column, density, edges, mean_power, sample, wake_time, worst_low

# Must agree with benches/top.sp
COUNT_FROM = 8e-6
CYCLES = 128
GUARD = 1e-9
WAKE_TOLERANCE = 0.2e-3

# The model's long run ends within about 1e-4 of its converged density
LONG = 16384


def counted(columns):
    """Rising clk edges that bound the counted cycles, the falling edge inside each, and the decision of each."""
    time = column(columns, "time")
    swing = float(np.median(column(columns, "v(vddd)")))
    level = 0.5 * swing
    clock = column(columns, "v(clk)")
    rises = edges(time, clock, level, rising=True)
    rises = rises[rises >= COUNT_FROM]
    if rises.size < CYCLES + 1:
        raise MeasureError(f"only {rises.size} rising clock edges after {COUNT_FROM * 1e6:g} us; {CYCLES + 1} are needed")
    rises = rises[:CYCLES + 1]
    falls = edges(time, clock, level, rising=False)
    falls = np.array([falls[(falls > start) & (falls < stop)][0] for start, stop in zip(rises[:-1], rises[1:])])

    # decisions, taken mid-cycle
    decisions = bits(time, column(columns, "v(bs)"), falls, 0.3 * swing, 0.7 * swing)
    return rises, falls, decisions


def diodes(columns, rises, falls, decisions):
    """VBE and dVBE of A and B, from the emitter nodes at the end of each phase."""
    time = column(columns, "time")
    node_a, node_b = column(columns, "v(xmod.a)"), column(columns, "v(xmod.b)")
    end_one, end_two = falls - GUARD, rises[1:] - GUARD
    zero = decisions == 0
    if not zero.any():
        raise MeasureError("no cycle with decision 0, so dVBE is not seen")
    vbe_a, vbe_b = sample(time, node_a, end_two).mean(), sample(time, node_b, end_one).mean()
    dvbe_a = vbe_a - sample(time, node_a, end_one[zero]).mean()
    dvbe_b = vbe_b - sample(time, node_b, end_two[zero]).mean()
    return float(vbe_a), float(vbe_b), float(dvbe_a), float(dvbe_b)


def figures(columns, capacitors):
    time = column(columns, "time")
    vdd = column(columns, "v(vdd)")
    vddd = column(columns, "v(vddd)")
    level = 0.5 * float(np.median(vddd))
    rises, falls, decisions = counted(columns)
    end_one, end_two = falls - GUARD, rises[1:] - GUARD
    vbe_a, vbe_b, dvbe_a, dvbe_b = diodes(columns, rises, falls, decisions)
    mu_ref = reference(capacitors, vbe_a, vbe_b, dvbe_a, dvbe_b)
    measured = density(decisions)

    # Power over the counted cycles
    power = -mean_power(time, [(vdd, column(columns, "i(vdd)")), (vddd, column(columns, "i(vddd)"))], rises[0], rises[-1])

    # Summing nodes
    lows = {}
    window = (time >= rises[0]) & (time <= rises[-1])
    for stage in ("int1", "int2"):
        lows[stage] = worst_low(np.concatenate([column(columns, f"v(xmod.x{stage}.{node})")[window] for node in ("sump", "sumn")]))

    # Reset levels: the first integrator resets in phase 1, the second in
    # phase 2. The headroom is the distance below vdd, over vdd, at the end of
    # each reset, the lowest of both sides and all counted cycles.
    headroom = {}
    for stage, ends in (("int1", end_one), ("int2", end_two)):
        digit = stage[-1]
        levels = np.maximum(*(sample(time, column(columns, f"v(xmod.y{digit}{side})"), ends) for side in "pn"))
        supply = sample(time, vdd, ends)
        headroom[stage] = float(np.min((supply - levels) / supply))

    # First-integrator output common mode at the end of each phase 2
    common = 0.5 * (sample(time, column(columns, "v(xmod.y1p)"), end_two)
                    + sample(time, column(columns, "v(xmod.y1n)"), end_two))
    common_low = worst_low(common)
    common_high = -worst_low(-common)

    return {
        "wake_running_us": wake(columns, level) * 1e6,
        "density": measured,
        "mu_ref": mu_ref,
        "density_error": abs(measured - mu_ref),
        "vbe_v": 0.5 * (vbe_a + vbe_b),
        "dvbe_mv": 500 * (dvbe_a + dvbe_b),
        "power_uw": power * 1e6,
        "sum_min_int1_mv": lows["int1"] * 1e3,
        "sum_min_int2_mv": lows["int2"] * 1e3,
        "reset_headroom_int1": headroom["int1"],
        "reset_headroom_int2": headroom["int2"],
        "output_cm_int1_min_v": common_low,
        "output_cm_int1_max_v": common_high,
    }


def wake(columns, level):
    """Wake with the clock running: release of pd_n to the first phase end from which A and B stay at their settled values.

    A's state is its phase and, in phase 1, the decision; B's is its phase
    and, in phase 2, the decision. The decision of a phase is the one that bs
    shows just before the phase ends.
    """
    time = column(columns, "time")
    releases = edges(time, column(columns, "v(pd_n)"), level, rising=True)
    if releases.size != 1:
        raise MeasureError(f"pd_n rises {releases.size} times; one release is expected")
    release = releases[0]
    ends, phases = [], []
    for phase in (1, 2):
        found = edges(time, column(columns, f"v(xmod.p{phase})"), level, rising=False)
        found = found[found > release + GUARD]
        ends.extend(found - GUARD)
        phases.extend([phase] * found.size)
    order = np.argsort(ends)
    ends, phases = np.array(ends)[order], np.array(phases)[order]
    swing = 2 * level
    decisions = bits(time, column(columns, "v(bs)"), ends, 0.3 * swing, 0.7 * swing)
    states_a = [(phase, decision if phase == 1 else None) for phase, decision in zip(phases, decisions)]
    states_b = [(phase, decision if phase == 2 else None) for phase, decision in zip(phases, decisions)]
    nodes = [(column(columns, "v(xmod.a)"), states_a), (column(columns, "v(xmod.b)"), states_b)]
    return wake_time(time, release, ends, nodes, WAKE_TOLERANCE)


def reference(capacitors, vbe_a, vbe_b, dvbe_a, dvbe_b):
    """Charge balance of the two transistors: C_V*(VBE_A + VBE_B) against C_DELTA*(dVBE_A + dVBE_B)."""
    c_v = 0.5 * (capacitors[("c_v", "a")] + capacitors[("c_v", "b")])
    c_delta = 0.5 * (capacitors[("c_delta", "a")] + capacitors[("c_delta", "b")])
    return charge_balance(c_v, c_delta, vbe_a + vbe_b, dvbe_a + dvbe_b)


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def integrator_states(columns, rises, falls):
    """First-integrator output at the end of each phase 2, second-integrator output at the end of each phase 1, and the decision before the count.

    Entry 0 of each output is the state before the first counted cycle, and
    entry k + 1 the state after counted cycle k.
    """
    time = column(columns, "time")
    first = column(columns, "v(xmod.y1p)") - column(columns, "v(xmod.y1n)")
    second = column(columns, "v(xmod.y2p)") - column(columns, "v(xmod.y2n)")
    swing = float(np.median(column(columns, "v(vddd)")))
    before = edges(time, column(columns, "v(clk)"), 0.5 * swing, rising=False)
    before = before[before < rises[0]]
    if before.size == 0:
        raise MeasureError("no falling clock edge before the counted cycles")
    previous = int(bits(time, column(columns, "v(bs)"), before[-1:], 0.3 * swing, 0.7 * swing)[0])
    return (sample(time, first, rises - GUARD), sample(time, second, np.concatenate([before[-1:], falls]) - GUARD),
            previous)


def model_figures(columns, parameters):
    """The model from the transistors' state before the count, with their VBE and dVBE, against their bits.

    Each counted cycle is also stepped alone, from the transistors' state
    before it and with their decision, which gives the model's error a
    cycle for each integrator apart from the bit pattern.
    """
    rises, falls, decisions = counted(columns)
    inputs = model.Inputs(*diodes(columns, rises, falls, decisions))
    first, second, previous = integrator_states(columns, rises, falls)
    start = model.State(float(first[0]), float(second[0]), int(decisions[0]), previous)
    free = model.simulate(parameters, inputs, CYCLES, start)
    differ = np.flatnonzero(free.bits != decisions)

    # one cycle at a time
    before = np.concatenate([[previous], decisions[:-1]])
    steps = [model.simulate(parameters, inputs, 1,
                            model.State(float(first[n]), float(second[n]), int(decisions[n]), int(before[n])))
             for n in range(CYCLES)]
    step_one = np.array([step.int1_v[0] for step in steps]) - first[1:]
    step_two = np.array([step.int2_v[0] for step in steps]) - second[1:]

    # With the same start and the same charges, two bitstreams can differ in
    # density only by the difference of their end states over 128 (q1 - q0).
    q1, q0 = model.charges(parameters, inputs)
    span = float(np.ptp(first)) * parameters.c_i1 / (CYCLES * (q1 - q0))
    values = {
        "model_density": free.density,
        "model_density_difference": abs(density(decisions) - free.density),
        "model_mu": model.density(parameters, inputs),
        "model_density_long": model.simulate(parameters, inputs, LONG, start).density,
        "model_same_bits": int(differ[0]) if differ.size else CYCLES,
        "model_int1_end_difference_mv": float(free.int1_v[-1] - first[-1]) * 1e3,
        "model_step_int1_mv": float(np.max(np.abs(step_one))) * 1e3,
        "model_step_int2_mv": float(np.max(np.abs(step_two))) * 1e3,
        "model_span_limit": span,
    }
    return values, {"inputs": dataclasses.asdict(inputs), "start": dataclasses.asdict(start),
                    "bits": "".join(map(str, decisions)), "model_bits": "".join(map(str, free.bits))}
