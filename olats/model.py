# ----------------------------------------------------------------------------
# model.py    Cycle model of the second-order modulator
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# Every voltage of an integrator is differential (P side less N side). The
# first integrator's state is its output at the end of phase 2, and the
# second integrator's at the end of phase 1. A charge is differential too,
# taken positive into sump less sumn, so a positive charge lowers the
# output of that stage.


@dataclass(frozen=True)
class Parameters:
    # capacitors (F), each one side
    c_v_a: float                    # C_V on node A
    c_v_b: float                    # C_V on node B
    c_delta_a: float                # C_DELTA on node A
    c_delta_b: float                # C_DELTA on node B
    c_i1: float                     # first integrating capacitor
    c_sum_int1: float               # rest of the first summing node in phase 2 (CMFB, wiring, input pair)
    c_s2: float                     # second-stage input capacitor
    c_i2: float                     # second integrating capacitor
    c_dac2: float                   # second-stage feedback capacitor
    c_sum_int2: float               # rest of the second summing node in phase 1

    # supply (V)
    vdd: float

    # first integrator
    gain_int1: float                # opamp DC gain (V/V)
    settling_int1: float            # share of a step still missing at the end of phase 2
    offset_int1_v: float            # summing-node step from the end of reset to the end of phase 2 that the gain leaves (V)
    loss_int1_c: float              # charge a cycle common to both decisions, lost in reset or injected (C)
    reset_gain_int1: float          # slope of the reset level on the held output
    reset_offset_int1_v: float      # reset level at zero held output (V)

    # second integrator and comparator
    gain_int2: float                # opamp DC gain (V/V)
    offset_int2_v: float            # step of the output a cycle that no input explains (V)
    memory_int2_v: float            # output step after a decision of 0 in the cycle before, its negative after 1 (V)
    threshold_v: float              # output at which the decision turns (V)

    # noise a cycle, rms (V), at the output it names
    noise_int1_v: float = 0.0
    noise_int2_v: float = 0.0
    noise_comparator_v: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise MeasureError(f"model parameter {field.name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise MeasureError(f"model parameter {field.name} is {value}")
        positive = ("c_v_a", "c_v_b", "c_delta_a", "c_delta_b", "c_i1", "c_s2", "c_i2", "c_dac2",
                    "vdd", "gain_int1", "gain_int2")
        for name in positive:
            if getattr(self, name) <= 0:
                raise MeasureError(f"model parameter {name} must be positive")
        for name in ("c_sum_int1", "c_sum_int2", "noise_int1_v", "noise_int2_v", "noise_comparator_v"):
            if getattr(self, name) < 0:
                raise MeasureError(f"model parameter {name} must not be negative")
        if abs(self.settling_int1) >= 0.5:
            raise MeasureError(f"model parameter settling_int1 is {self.settling_int1}, outside -0.5 to 0.5")
        if not 0 <= self.reset_gain_int1 < 1:
            raise MeasureError(f"model parameter reset_gain_int1 is {self.reset_gain_int1}, outside 0 to 1")

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise MeasureError("model parameters must be a mapping of names to numbers")
        fields = {field.name: field for field in dataclasses.fields(cls)}
        extra = sorted(set(values) - set(fields))
        if extra:
            raise MeasureError(f"unknown model parameters: {', '.join(map(str, extra))}")
        missing = sorted(name for name, field in fields.items()
                         if name not in values and field.default is dataclasses.MISSING)
        if missing:
            raise MeasureError(f"missing model parameters: {', '.join(missing)}")
        return cls(**values)

    def to_dict(self):
        return dataclasses.asdict(self)


def save(path, parameters, **extra):
    """Parameters, with any other plain values beside them, as JSON."""
    path.write_text(json.dumps({"parameters": parameters.to_dict(), **extra}, indent=1) + "\n")


def load(path):
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read model parameters from {path}: {error}") from None
    if not isinstance(record, dict) or "parameters" not in record:
        raise MeasureError(f"{path} holds no model parameters")
    return Parameters.from_dict(record["parameters"])


# ----------------------------------------------------------------------------
# Inputs and state
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Inputs:
    vbe_a: float                    # VBE of A at eight units (V)
    vbe_b: float                    # VBE of B at eight units (V)
    dvbe_a: float                   # dVBE of A, eight units less one (V)
    dvbe_b: float                   # dVBE of B (V)

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise MeasureError(f"model input {field.name} is {value!r}, not a positive number")


@dataclass(frozen=True)
class State:
    int1_v: float = 0.0             # first-integrator output at the end of phase 2 (V)
    int2_v: float = 0.0             # second-integrator output at the end of phase 1 (V)
    decision: int | None = None     # decision that the register takes for the next cycle
    previous: int | None = None     # decision of the cycle that ended

    def __post_init__(self):
        for name in ("int1_v", "int2_v"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"model state {name} is {value!r}, not a number")
        for name in ("decision", "previous"):
            value = getattr(self, name)
            if isinstance(value, bool) or value not in (None, 0, 1):
                raise MeasureError(f"model state {name} is {value!r}, not 0 or 1")


@dataclass(frozen=True)
class Result:
    bits: np.ndarray                # decision of each cycle, as bs shows it
    density: float
    state: State                    # state after the last cycle
    int1_v: np.ndarray              # first-integrator output at the end of each phase 2
    int2_v: np.ndarray              # second-integrator output at the end of each phase 1


# ----------------------------------------------------------------------------
# Charge balance
# ----------------------------------------------------------------------------

def balance(q1, q0):
    """Bitstream density at which mu q1 + (1 - mu) q0 = 0."""
    q1 = np.asarray(q1, dtype=float)
    q0 = np.asarray(q0, dtype=float)
    if np.any(q1 <= 0) or np.any(q0 >= 0):
        raise MeasureError("the decision-1 charge must be positive and the decision-0 charge negative")
    return -q0 / (q1 - q0)


def ideal_charges(parameters, inputs):
    """(q1, q0) in coulombs, with ideal opamps and switches."""
    p, x = parameters, inputs
    return p.c_v_a * x.vbe_a + p.c_v_b * x.vbe_b, -(p.c_delta_a * x.dvbe_a + p.c_delta_b * x.dvbe_b)


def sampled(parameters, decision):
    """Sampling capacitance on each summing node in phase 2, mean of both sides."""
    if decision == 1:
        return 0.5 * (parameters.c_v_a + parameters.c_v_b)
    return 0.5 * (parameters.c_delta_a + parameters.c_delta_b)


def transfer(gain, c_integrate, c_sampled, c_rest):
    """Share of a sampled charge that reaches the integrating capacitor, and the share of the held state kept.

    With a finite gain A the summing node sits at -y/A. Charge conservation
    on that node over one integrate phase gives both shares.
    """
    loading = 1 + 1 / gain + (c_sampled + c_rest) / (c_integrate * gain)
    return 1 / loading, (1 + 1 / gain) / loading


def reset_share(parameters, decision):
    """Share of the reset level, over C_I1, that the summing node returns in the next integrate phase.

    The sampling capacitor and the rest of the summing node sit on that node
    at the end of reset, at -V_R1/A, and at the end of phase 2, at -y1/A, so
    they deliver (C_S + C_rest)(V_R1 - y1)/A. The y1 part is in transfer.
    """
    p = parameters
    share, _ = transfer(p.gain_int1, p.c_i1, sampled(p, decision), p.c_sum_int1)
    return share * (sampled(p, decision) + p.c_sum_int1) / (p.gain_int1 * p.c_i1)


def charges(parameters, inputs):
    """(q1, q0) in coulombs as the first integrator takes them, every error but the held-state leak included.

    The compensated sampling capacitor delivers C_S [(V2 - V_S2) - (V1 - V_S1)],
    with V1, V2 its top plate and V_S1, V_S2 the summing node at the ends of
    reset and of phase 2, so the opamp's offset cancels. offset_int1_v is
    what is left of V_S2 - V_S1 beside the finite-gain terms, and the reset
    level at zero held output enters through reset_share.
    """
    p = parameters
    found = []
    for decision, ideal in zip((1, 0), ideal_charges(p, inputs)):
        share, _ = transfer(p.gain_int1, p.c_i1, sampled(p, decision), p.c_sum_int1)
        found.append(share * (1 - p.settling_int1) * ideal - sampled(p, decision) * p.offset_int1_v + p.loss_int1_c
                     - reset_share(p, decision) * p.c_i1 * p.reset_offset_int1_v)
    return tuple(found)


def density(parameters, inputs):
    """Charge-balance density of the first integrator's own charges."""
    return float(balance(*charges(parameters, inputs)))


# ----------------------------------------------------------------------------
# Cycle model
# ----------------------------------------------------------------------------
# Cycle n opens at a rising clk edge, where the comparator strobes the
# second integrator as it was at the end of the last phase 1 and the register
# takes that decision d[n] at the rising p1 edge.
#   phase 1  int1 resets to its reset level; int2 integrates C_S2 (V_R1 - y1)
#            and C_DAC2 vdd on the side that d[n] selects
#   phase 2  int1 integrates the front-end charge of d[n]; int2 resets, and
#            the comparator's plates take V_R2 - y2 for the next strobe
# So d reaches the second integrator one cycle after its strobe and the
# front end two cycles after it. The second integrator also steps against
# d[n-1] by memory_int2_v, which its block run shows.

def simulate(parameters, inputs, cycles, state=None, seed=None, decisions=None):
    """Step the loop for a number of cycles. With decisions given, the loop is open and takes them in place of the comparator's."""
    p = parameters
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    if not isinstance(p, Parameters) or not isinstance(inputs, Inputs):
        raise MeasureError("simulate needs Parameters and Inputs")
    state = State() if state is None else state
    if not isinstance(state, State):
        raise MeasureError("the start state must be a State")
    if decisions is not None:
        decisions = np.asarray(decisions)
        if decisions.shape != (cycles,) or not np.all((decisions == 0) | (decisions == 1)):
            raise MeasureError(f"forced decisions must be {cycles} values of 0 or 1")

    # first integrator, with the held output's share of the reset level
    q1, q0 = charges(p, inputs)
    keep_one = transfer(p.gain_int1, p.c_i1, sampled(p, 1), p.c_sum_int1)[1] + reset_share(p, 1) * p.reset_gain_int1
    keep_zero = transfer(p.gain_int1, p.c_i1, sampled(p, 0), p.c_sum_int1)[1] + reset_share(p, 0) * p.reset_gain_int1
    step = {1: (keep_one, q1 / p.c_i1), 0: (keep_zero, q0 / p.c_i1)}

    # second integrator
    share2, keep2 = transfer(p.gain_int2, p.c_i2, p.c_s2 + p.c_dac2, p.c_sum_int2)
    dac = p.c_dac2 * p.vdd / p.c_i2

    generator = np.random.default_rng(seed)
    noise = generator.standard_normal((cycles, 3)) * np.array([p.noise_int1_v, p.noise_int2_v, p.noise_comparator_v])

    y1, y2 = float(state.int1_v), float(state.int2_v)
    decision = state.decision if state.decision is not None else int(y2 > p.threshold_v)
    previous = state.previous
    bits = np.empty(cycles, dtype=int)
    trace1, trace2 = np.empty(cycles), np.empty(cycles)
    for n in range(cycles):
        if decisions is not None:
            decision = int(decisions[n])
        bits[n] = decision

        # phase 1
        reset_level = p.reset_gain_int1 * y1 + p.reset_offset_int1_v
        memory = 0.0 if previous is None else p.memory_int2_v * (2 * previous - 1)
        y2 = (keep2 * y2 - share2 * (p.c_s2 * (reset_level - y1) / p.c_i2 + dac * (2 * decision - 1))
              + p.offset_int2_v - memory + noise[n, 1])

        # phase 2
        keep, charge = step[decision]
        y1 = keep * y1 - charge + noise[n, 0]
        previous = decision
        decision = int(y2 + noise[n, 2] > p.threshold_v)
        trace1[n], trace2[n] = y1, y2

    return Result(bits=bits, density=float(bits.mean()), state=State(y1, y2, decision, previous),
                  int1_v=trace1, int2_v=trace2)
