# ----------------------------------------------------------------------------
# top_bench.py    Whole macro: wake and 128 counted cycles
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from . import model, model_runs
from .measure import MeasureError, read_wrdata
from .netlist import sampling_capacitors
from .spice import LOOSE_CHARGE, bench_main, link_shared_cells, side_by_side, transient
from .top_post import figures, model_figures

DECK = "benches/top.sp"
MACRO = "cells/olats_mod.spice"


def macro_only(text):
    """olats_mod without its includes, since the listed cells come from the netlist that signoff gives."""
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt olats_mod ") for line in lines):
        raise MeasureError(f"{MACRO} holds no .subckt olats_mod")
    return "\n".join(lines) + "\n"


def run(folder, header, netlist, root, temp, vdd):
    link_shared_cells(folder, root)
    (folder / "olats_mod.spice").write_text(macro_only((root / MACRO).read_text()))

    # The macro's transient runs beside the block runs, so that the bench
    # takes about the time of the transient alone.
    (_, repeats), (parameters, model_repeats), model_cpu = side_by_side(
        transient, (folder, "top", root / DECK, {"HEADER": header, "NETLIST": netlist, "MACRO": "olats_mod.spice"},
                    LOOSE_CHARGE),
        lambda: model_runs.parameters(folder, header, netlist, root, temp, vdd))
    columns = read_wrdata(folder / "top.dat")
    values = figures(columns, sampling_capacitors(Path(netlist).read_text()))
    values["repeats"] = repeats

    # model from the same state
    agreement, record = model_figures(columns, parameters)
    values.update(agreement)
    values.update(parameter_figures(parameters))
    values["model_repeats"] = model_repeats
    values["model_cpu_s"] = model_cpu
    model.save(folder / "model.json", parameters, corner=os.environ.get("SIGNOFF_CORNER", ""), **record)
    return values


def parameter_figures(parameters):
    p = parameters
    return {
        "model_gain_int1_db": 20 * math.log10(p.gain_int1),
        "model_gain_int2_db": 20 * math.log10(p.gain_int2),
        "model_c_sum_int1_ff": p.c_sum_int1 * 1e15,
        "model_settling_int1_ppm": p.settling_int1 * 1e6,
        "model_offset_int1_mv": p.offset_int1_v * 1e3,
        "model_loss_int1_fc": p.loss_int1_c * 1e15,
        "model_reset_gain_int1": p.reset_gain_int1,
        "model_reset_offset_int1_mv": p.reset_offset_int1_v * 1e3,
    }


def main():
    return bench_main("top_bench", run)


if __name__ == "__main__":
    sys.exit(main())
