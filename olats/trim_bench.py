# ----------------------------------------------------------------------------
# trim_bench.py    Trim bench: front-end sweep, integrator runs, trim
# ----------------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

import numpy as np

from . import trim
from .block_runs import PERIOD, capacitor_law, cycle_charges, decision_wave, front_end_sweep, ratios_of
from .measure import MeasureError, read_wrdata
from .model import balance
from .spice import LOOSE_CHARGE, bench_main, link_shared_cells, transient

INTEGRATOR_DECK = "benches/trim_int.sp"

# Integrator runs
# The error charge is measured at five temperatures and spread over the
# sweep by straight lines between them. The charge lost per reset grows
# about exponentially toward 85 C, and the decision-0 error bends near 0 C,
# so three temperatures would miss both (design notes, section 7.9).
RUN_TEMPS = (-40.0, 0.0, 27.0, 55.0, 85.0)

# Cycles 0 to 3 are the wake: the bias is still starting in cycle 1, and
# the extracted first integrator needs the other two to lift its outputs off
# the lower rail. Cycle 3 must hold decision 0, because at -40 C a decision 1
# there drives y1p into the rail and spoils the next cycle's charge (design
# notes, section 7.9.2). The counted cycles hold decision 0 after a 0,
# decision 1, and decision 0 after a 1. Each run needs all seven cycles,
# since a shorter wake moves the figure by about 2 C.
DECISIONS = (0, 1, 0, 0, 0, 1, 0)
WAKE_CYCLES = 4

# Same draw in both decks
# The sweep and the integrator runs are separate decks, and the front end
# must be the same mismatch sample in both. VBE at 27 C must agree within
# the front-end settling error.
SAME_DRAW_UV = 50.0

# ----------------------------------------------------------------------------
# Integrator runs
# ----------------------------------------------------------------------------

def decision(cycle):
    if not 0 <= cycle < len(DECISIONS):
        raise MeasureError(f"cycle {cycle} lies outside the integrator run")
    return DECISIONS[cycle]


def integrator_run(folder, name, values, root):
    return transient(folder, name, root / INTEGRATOR_DECK, values, LOOSE_CHARGE)[1]


def run_name(temp):
    return f"trim_int_{temp:+.0f}".replace("+", "p").replace("-", "m")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(folder, header, netlist, root, *corner):
    link_shared_cells(folder, root)
    ratios = ratios_of(Path(netlist).read_text(), capacitor_law(folder, header, root))
    sweep = front_end_sweep(folder, header, netlist, root)

    # integrator runs
    cycles = list(range(WAKE_CYCLES, len(DECISIONS)))
    previous = [decision(cycle - 1) for cycle in cycles]
    errors = {1: [], 0: []}
    after = {0: [], 1: []}
    same_draw = None
    repeats = 0
    for temp in RUN_TEMPS:
        name = run_name(temp)
        repeats += integrator_run(folder, name, {
            "HEADER": header, "NETLIST": netlist, "TEMP": f"{temp:g}",
            "DECISIONS": decision_wave(DECISIONS), "TSTOP": f"{len(DECISIONS) * PERIOD - 1e-9:.6e}"}, root)
        (folder / "trim_int.dat").rename(folder / f"{name}.dat")
        wanted, measured, ideal, vbe_a = cycle_charges(read_wrdata(folder / f"{name}.dat"), ratios, cycles, decision)
        found = trim.error_charges(wanted, measured, ideal, previous)
        for choice in (1, 0):
            errors[choice].append(found[choice])
        for before, value in trim.zero_after(wanted, previous, measured, ideal).items():
            after[before].append(value)
        if temp == 27.0:
            same_draw = abs(vbe_a - float(np.interp(27.0, sweep["temp"], sweep["vbe_a"]))) * 1e6

    if same_draw is None or same_draw > SAME_DRAW_UV:
        raise MeasureError(f"VBE of A at 27 C differs by {same_draw:.1f} uV between the sweep and the integrator run")

    # balance over the sweep
    ideal_one, ideal_zero = trim.ideal_charges(ratios, sweep)
    q1 = ideal_one + trim.spread_errors(sweep["temp"], RUN_TEMPS, errors[1])
    q0 = ideal_zero + trim.spread_errors(sweep["temp"], RUN_TEMPS, errors[0])
    mu = balance(q1, q0)

    # trims
    gain, offset = trim.two_point(sweep["temp"], mu, trim.TRIM_TWO_POINT)
    two_point, two_point_at = trim.worst_error(sweep["temp"], mu, gain, offset)
    room = int(np.argmin(np.abs(sweep["temp"] - 27.0)))
    figures = {
        "error_two_point_c": two_point,
        "worst_two_point_at_c": two_point_at,
        "mu_cold": float(mu[0]),
        "mu_hot": float(mu[-1]),
        "alpha_eff": float((-q0[room] / (sweep["dvbe_a"][room] + sweep["dvbe_b"][room]))
                           / (q1[room] / (sweep["vbe_a"][room] + sweep["vbe_b"][room]))),
        "gain_c": gain,
        "same_draw_uv": same_draw,
        "repeats": repeats,
    }

    # error charges over their ideal, and the decision-0 charge after a 1 less after a 0
    for index, temp in enumerate(RUN_TEMPS):
        label = run_name(temp).removeprefix("trim_int_")
        at = int(np.argmin(np.abs(sweep["temp"] - temp)))
        figures[f"error_one_{label}_ppm"] = errors[1][index] / ideal_one[at] * 1e6
        figures[f"error_zero_{label}_ppm"] = errors[0][index] / ideal_zero[at] * 1e6
        figures[f"zero_history_{label}_ppm"] = (after[1][index] - after[0][index]) / abs(ideal_zero[at]) * 1e6
    record = {"temp": sweep["temp"].tolist(), "mu": mu.tolist(), "gain_c": gain,
              "corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", "")}
    (folder / "trim.json").write_text(json.dumps(record, indent=1) + "\n")

    # one-point trim with the typical gain
    # The gain is imported only after trim.json is written, so that a first
    # run at tt can make olats/typical.py (make typical-gain).
    from .typical import GAIN_C
    one_gain, one_offset = trim.one_point(sweep["temp"], mu, trim.TRIM_ONE_POINT, GAIN_C)
    figures["error_one_point_c"], figures["worst_one_point_at_c"] = trim.worst_error(sweep["temp"], mu, one_gain, one_offset)

    # committed typical gain against this run's, without mismatch only
    if not record["seed"]:
        figures["typical_gain_error_pct"] = typical_gain_error(GAIN_C, gain)
    return figures


def typical_gain_error(committed, gain):
    """Distance of the committed typical gain from a run's two-point gain, in percent of the latter."""
    if not (np.isfinite(committed) and np.isfinite(gain)) or gain <= 0:
        raise MeasureError(f"the gains {committed} and {gain} C are not positive numbers")
    return abs(committed - gain) / gain * 100


def main():
    return bench_main("trim_bench", run, slots=os.environ.get("OLATS_TRIM_SLOTS"))


if __name__ == "__main__":
    sys.exit(main())
