# ----------------------------------------------------------------------------
# top_bench.py    Whole macro: wake and 128 counted cycles
# ----------------------------------------------------------------------------

import math
import os
import resource
import sys
from pathlib import Path

from . import model, model_runs
from .measure import MeasureError, read_wrdata
from .netlist import sampling_capacitors
from .spice import link_shared_cells, transient
from .top_post import figures, model_figures

DECK = "benches/top.sp"
MACRO = "cells/olats_mod.spice"


def macro_only(text):
    """olats_mod without its includes, since the listed cells come from the netlist that signoff gives."""
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt olats_mod ") for line in lines):
        raise MeasureError(f"{MACRO} holds no .subckt olats_mod")
    return "\n".join(lines) + "\n"


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(folder, header, netlist, root, temp, vdd):
    link_shared_cells(folder, root)

    # model parameters from block runs at this corner
    start = cpu()
    parameters, model_repeats = model_runs.parameters(folder, header, netlist, root, temp, vdd)
    model_cpu = cpu() - start

    # whole macro
    (folder / "olats_mod.spice").write_text(macro_only((root / MACRO).read_text()))
    _, repeats = transient(folder, "top", root / DECK, {"HEADER": header, "NETLIST": netlist, "MACRO": "olats_mod.spice"})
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
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"Error: top_bench: {missing} is not set; run it through signoff")
        return 1
    except ValueError as error:
        print(f"Error: top_bench: SIGNOFF_TEMP or SIGNOFF_VDD is not a number: {error}")
        return 1
    try:
        values = run(folder, header, netlist, Path.cwd(), temp, vdd)
    except (MeasureError, OSError) as error:
        print(f"Error: top_bench: {error}")
        return 1
    values["cpu_s"] = cpu()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
