# ----------------------------------------------------------------------------
# model_runs.py    Block runs that give the model its parameters
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from . import model
from .block_runs import GUARD, PERIOD, capacitor_law, cycle_charges, decision_wave, front_end_sweep, printed
from .measure import MeasureError, bits, column, read_wrdata, sample
from .model import Parameters, reset_share, sampled, transfer
from .netlist import integrating_capacitors, sampling_capacitors, second_stage_capacitors
from .spice import fill, simulate, transient

GAIN_DECK = "benches/model_gain.sp"
BLOCK_DECK = "benches/model_int.sp"

# Block run
# The wake is that of bench trim. The counted decisions are those of an ideal
# loop at the density that the front end gives at this corner, so that both
# integrators stay near mid-range as in the whole macro, while the first
# integrator's output spreads over about 0.2 V and its leak can be told from
# the charges. The output common modes still rise through these cycles, and
# the reset levels and the second integrator move with them, so those are
# fitted over the last cycles alone.
WAKE = (0, 1, 0, 0)
COUNTED = 10
SETTLED = 6

# The forced decisions leave both integrators open, so any difference
# between the ideal loop and the block run builds up in the second
# integrator. The ideal loop therefore starts from the state in which a run
# of the wake alone leaves both integrators, and it takes the reset gain of
# the top waveforms at the three corners (0.28 to 0.31).
IDEAL_RESET_GAIN = 0.3

# Settling is read from the output over the last two 100 ns of phase 2. The
# last increment of a settled step is a few ppm of it, and one of a percent
# leaves no tail to extrapolate.
SETTLE_STEP = 100e-9
SETTLE_LARGEST = 1e-2
SETTLE_FLOOR = 1e-5
DRIFT_LARGEST = 1e-4

# Fitted rest of the first summing node, in farads
LARGEST_REST = 5e-12

# The comparator must follow the sign of the second integrator's output
# wherever that lies further than this from the threshold.
COMPARATOR_MARGIN = 2e-3

FIGURE = re.compile(r"(?m)^(gain_int[12]) = (\S+)\s*$")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def opamp_gains(folder, header, netlist, root):
    """DC gain of the opamp half of each integrator, from an AC run at 10 Hz."""
    log = simulate(folder, "model_gain", fill(root / GAIN_DECK, {"HEADER": header, "NETLIST": netlist}))
    gains = printed(log, FIGURE, ("gain_int1", "gain_int2"), "model_gain")
    for name in gains:
        if not math.isfinite(gains[name]) or gains[name] <= 1:
            raise MeasureError(f"model_gain gives {name} = {gains[name]}")
    return gains


def counted_decisions(parameters, sweep, temp, start):
    """Decisions of an ideal loop from start, with the capacitors of parameters and the front end of the sweep at temp."""
    at = {name: float(np.interp(temp, sweep["temp"], sweep[name])) for name in ("vbe_a", "vbe_b", "dvbe_a", "dvbe_b")}
    ideal = dataclasses.replace(parameters, gain_int1=1e9, gain_int2=1e9, c_sum_int1=0.0, settling_int1=0.0,
                                offset_int1_v=0.0, loss_int1_c=0.0, reset_gain_int1=IDEAL_RESET_GAIN,
                                reset_offset_int1_v=0.0, offset_int2_v=0.0, memory_int2_v=0.0, threshold_v=0.0)
    return tuple(int(bit) for bit in model.simulate(ideal, model.Inputs(**at), COUNTED, start).bits)


def block_run(folder, header, netlist, root, temp, pattern, name="model_int"):
    """Transient of the modulator with the decisions of pattern forced; the columns and the repeats."""
    repeats = transient(folder, name, root / BLOCK_DECK, {
        "HEADER": header, "NETLIST": netlist, "TEMP": f"{temp:g}",
        "DECISIONS": decision_wave(pattern), "TSTOP": f"{len(pattern) * PERIOD - 1e-9:.6e}"})[1]
    if name != "model_int":
        (folder / "model_int.dat").rename(folder / f"{name}.dat")
    return read_wrdata(folder / f"{name}.dat"), repeats


def wake_state(folder, header, netlist, root, temp):
    """Both integrators where the wake leaves them, from a run of the wake alone; and the repeats of that run."""
    columns, repeats = block_run(folder, header, netlist, root, temp, WAKE, name="model_wake")
    time = column(columns, "time")
    first = column(columns, "v(y1p)") - column(columns, "v(y1n)")
    second = column(columns, "v(y2p)") - column(columns, "v(y2n)")
    end = len(WAKE) * PERIOD - GUARD
    state = model.State(float(sample(time, first, [end])[0]), float(sample(time, second, [end - 0.5 * PERIOD])[0]),
                        None, WAKE[-1])
    return state, repeats


def settling_of(before, early, middle, late):
    """Share of a phase-2 step still missing at its end, from three samples SETTLE_STEP apart.

    The last two increments are taken as terms of a geometric series. A
    last increment that is not small against the step (slewing or an
    unsettled edge) or a ratio outside 0 to 1 (ringing, or a step that
    turns) with a last increment above SETTLE_FLOOR of the step has no such
    tail and fails.
    """
    step = late - before
    if not all(math.isfinite(value) for value in (before, early, middle, late)) or step == 0:
        raise MeasureError("a phase-2 step is zero or not a number")
    first, last = middle - early, late - middle
    if abs(last) > SETTLE_LARGEST * abs(step):
        raise MeasureError(f"the last {SETTLE_STEP * 1e9:.0f} ns of a phase 2 move the output by "
                           f"{abs(last / step):.2g} of its step; it has not settled")
    ratio = last / first if first != 0 else math.inf

    # At ff_hot the leak of the held plate makes the settled output drift by
    # about 10 ppm of the step every 100 ns, so the last two increments are
    # nearly equal. A drift is no settling tail, and below DRIFT_LARGEST of
    # the step its last increment bounds the shortfall.
    if 0.8 < ratio < 1.25 and abs(last) <= DRIFT_LARGEST * abs(step):
        return last / step
    if 0 < ratio <= 0.8:
        return last * ratio / (1 - ratio) / step

    # A settled step still drifts with the leak of the summing node, a few
    # tenths of a microvolt in 100 ns, and a step that overshoots by a few
    # tens of ppm comes back in its last 200 ns. Either turns the last
    # increments. Once the last one lies below SETTLE_FLOOR of the step it
    # bounds the shortfall, whatever the one before it did.
    if abs(last) <= SETTLE_FLOOR * abs(step):
        return last / step

    raise MeasureError(f"the last increments of a phase 2 are in the ratio {ratio:.3g}, outside 0 to 1, and the "
                       f"last is {abs(last / step):.2g} of its step; the output rings or turns")


def cycles_of(columns, ratios, pattern):
    """Both integrators in each counted cycle of the block run.

    For the first integrator: decision, measured and ideal step, held output
    before, reset level and settling. For the second: its output before and
    after, its reset level and the comparator's decision at the next strobe
    (None after the last cycle).
    """
    cycles = list(range(len(WAKE), len(pattern)))
    decisions, measured, ideal, _ = cycle_charges(columns, ratios, cycles, pattern=lambda cycle: pattern[cycle])

    time = column(columns, "time")
    first = column(columns, "v(y1p)") - column(columns, "v(y1n)")
    second = column(columns, "v(y2p)") - column(columns, "v(y2n)")
    ends_one = np.array([(cycle + 0.5) * PERIOD - GUARD for cycle in cycles])
    ends_two = np.array([(cycle + 1) * PERIOD - GUARD for cycle in cycles])
    previous = sample(time, first, ends_two - PERIOD)

    # last two increments of each phase 2, extrapolated as a geometric series
    early, middle, late = (sample(time, first, ends_two - lag * SETTLE_STEP) for lag in (2, 1, 0))
    settling = np.array([settling_of(*values) for values in zip(previous, early, middle, late)])

    # comparator, strobed while clk is high
    swing = float(np.max(column(columns, "v(clk)")))
    strobes = np.array([(cycle + 1.25) * PERIOD for cycle in cycles[:-1]])
    decided = list(bits(time, column(columns, "v(dc)"), strobes, 0.3 * swing, 0.7 * swing)) + [None]

    return {"decisions": decisions, "before": np.array([pattern[cycle - 1] for cycle in cycles]),
            "measured": measured, "ideal": ideal, "previous": previous,
            "reset": sample(time, first, ends_one), "settling": settling,
            "second_before": sample(time, second, ends_one - PERIOD), "second": sample(time, second, ends_one),
            "second_reset": sample(time, second, ends_two), "decided": decided}


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def first_stage_errors(capacitors, gain, settling, cycles, rest):
    """Residual of each cycle against the model step, and the mean residual of each decision, with rest on the summing node."""
    decisions = np.asarray(cycles["decisions"])
    modelled = np.empty(decisions.size)
    trial = dataclasses.replace(capacitors, gain_int1=gain, c_sum_int1=rest)
    for index, decision in enumerate(decisions):
        share, keep = transfer(gain, capacitors.c_i1, sampled(capacitors, decision), rest)
        modelled[index] = (share * (1 - settling) * cycles["ideal"][index] + (1 - keep) * cycles["previous"][index]
                           - reset_share(trial, decision) * cycles["reset"][index])
    residual = np.asarray(cycles["measured"]) - modelled
    means = {}
    for decision in (1, 0):
        chosen = decisions == decision
        if not chosen.any():
            raise MeasureError(f"the block run has no cycle with decision {decision}")
        means[decision] = float(residual[chosen].mean())
    return residual, means


def fit_first_stage(capacitors, gain, settling, cycles):
    """Rest of the summing node, offset and loss a reset that reproduce the measured steps.

    The step of a cycle is modelled as the transferred ideal charge plus the
    leak of the held output, and what remains of each decision is
    -C_S(d) offset + loss, with C_S(d) the sampling capacitance of that
    decision.
    """
    def spread(rest):
        residual, means = first_stage_errors(capacitors, gain, settling, cycles, rest)
        return float(np.sum((residual - np.where(np.asarray(cycles["decisions"]) == 1, means[1], means[0])) ** 2))

    rest = float(minimize_scalar(spread, bounds=(0.0, LARGEST_REST), method="bounded", options={"xatol": 1e-17}).x)
    _, means = first_stage_errors(capacitors, gain, settling, cycles, rest)
    error_one, error_zero = (means[decision] * capacitors.c_i1 for decision in (1, 0))
    c_one, c_zero = sampled(capacitors, 1), sampled(capacitors, 0)
    offset = (error_zero - error_one) / (c_one - c_zero)
    return {"c_sum_int1": rest, "offset_int1_v": offset, "loss_int1_c": error_one + c_one * offset}


def fit_reset(held, reset):
    """Slope and offset of a reset level on the held output."""
    held, reset = np.asarray(held, dtype=float), np.asarray(reset, dtype=float)
    if held.size < 3 or np.ptp(held) < 0.02:
        raise MeasureError("a reset fit needs three or more cycles spread over 20 mV or more")
    slope, offset = np.polyfit(held, reset, 1)
    if not 0 <= slope < 1:
        raise MeasureError(f"the reset level moves by {slope:.3f} of the held output; 0 to 1 is expected")
    return float(slope), float(offset)


def fit_second_stage(parameters, cycles):
    """Offset and memory of the second integrator: what its steps keep after the modelled input and feedback.

    The reset level of the first integrator is taken as the block run shows
    it, so that only the second integrator is fitted.
    """
    p = parameters
    share, keep = transfer(p.gain_int2, p.c_i2, p.c_s2 + p.c_dac2, p.c_sum_int2)
    signs = 2 * np.asarray(cycles["decisions"]) - 1
    modelled = keep * np.asarray(cycles["second_before"]) - share * (
        p.c_s2 * (np.asarray(cycles["reset"]) - np.asarray(cycles["previous"])) / p.c_i2 + p.c_dac2 * p.vdd / p.c_i2 * signs)
    residual = np.asarray(cycles["second"]) - modelled
    before = 2 * np.asarray(cycles["before"]) - 1
    if np.all(before == before[0]):
        raise MeasureError("the second-integrator fit needs both decisions in the cycle before")
    (offset, memory), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(residual), -before]), residual, rcond=None)
    return {"offset_int2_v": float(offset), "memory_int2_v": float(memory)}


def check_comparator(second, decided, threshold):
    """The comparator's decisions against the sign of the second integrator's output."""
    checked = [(value, decision) for value, decision in zip(second, decided)
               if decision is not None and abs(value - threshold) > COMPARATOR_MARGIN]
    if {value > threshold for value, _ in checked} != {True, False}:
        raise MeasureError("the block run does not drive the second integrator to both sides of the threshold")
    wrong = sum(int(value > threshold) != decision for value, decision in checked)
    if wrong:
        raise MeasureError(f"the comparator takes {wrong} decisions against the sign of the second integrator")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def parameters(folder, header, netlist, root, temp, vdd, sweep=None, law=None):
    """Model parameters at the corner of header, and the repeats of the block runs.

    sweep and law, where given, are the corner's front-end sweep and
    cap_cmim law, so that a bench that has them runs neither again.
    """
    text = Path(netlist).read_text()
    law = capacitor_law(folder, header, root) if law is None else law
    sampling = sampling_capacitors(text, law=law)
    integrating = integrating_capacitors(text, law=law)
    second = second_stage_capacitors(text, law=law)
    gains = opamp_gains(folder, header, netlist, root)

    values = {
        "c_v_a": sampling[("c_v", "a")], "c_v_b": sampling[("c_v", "b")],
        "c_delta_a": sampling[("c_delta", "a")], "c_delta_b": sampling[("c_delta", "b")],
        "c_i1": 0.5 * (integrating["y1p"] + integrating["y1n"]), "c_sum_int1": 0.0,
        "c_s2": second["c_s2"], "c_i2": second["c_i2"], "c_dac2": second["c_dac2"], "c_sum_int2": second["c_cmfb2"],
        "vdd": vdd, "gain_int1": gains["gain_int1"], "gain_int2": gains["gain_int2"],
        "settling_int1": 0.0, "offset_int1_v": 0.0, "loss_int1_c": 0.0,
        "reset_gain_int1": 0.0, "reset_offset_int1_v": 0.0,
        "offset_int2_v": 0.0, "memory_int2_v": 0.0, "threshold_v": 0.0,
    }
    start, wake_repeats = wake_state(folder, header, netlist, root, temp)
    sweep = front_end_sweep(folder, header, netlist, root) if sweep is None else sweep
    pattern = WAKE + counted_decisions(Parameters(**values), sweep, temp, start)
    columns, repeats = block_run(folder, header, netlist, root, temp, pattern)
    ratios = {key: value / values["c_i1"] for key, value in sampling.items()}
    cycles = cycles_of(columns, ratios, pattern)
    settled = {name: series[-SETTLED:] for name, series in cycles.items()}
    values["settling_int1"] = float(np.mean(cycles["settling"]))
    values.update(fit_first_stage(Parameters(**values), values["gain_int1"], values["settling_int1"], cycles))
    values["reset_gain_int1"], values["reset_offset_int1_v"] = fit_reset(settled["previous"], settled["reset"])
    values.update(fit_second_stage(Parameters(**values), settled))

    # The comparator decides on V_R2 - y2, so it turns where the second
    # integrator's reset level equals its output. Its latch is taken as
    # balanced.
    slope, offset = fit_reset(settled["second"], settled["second_reset"])
    values["threshold_v"] = offset / (1 - slope)
    check_comparator(cycles["second"], cycles["decided"], values["threshold_v"])
    return Parameters(**values), wake_repeats + repeats
