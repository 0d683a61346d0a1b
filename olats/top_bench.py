# ----------------------------------------------------------------------------
# top_bench.py    Whole macro: wake and 128 counted cycles
# ----------------------------------------------------------------------------

import os
import resource
import sys
from pathlib import Path

from .measure import MeasureError, read_wrdata
from .netlist import sampling_capacitors
from .spice import link_shared_cells, transient
from .top_post import figures

DECK = "benches/top.sp"
MACRO = "cells/olats_mod.spice"


def macro_only(text):
    """olats_mod without its includes, since the listed cells come from the netlist that signoff gives."""
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt olats_mod ") for line in lines):
        raise MeasureError(f"{MACRO} holds no .subckt olats_mod")
    return "\n".join(lines) + "\n"


def run(folder, header, netlist, root):
    link_shared_cells(folder, root)
    (folder / "olats_mod.spice").write_text(macro_only((root / MACRO).read_text()))
    _, repeats = transient(folder, "top", root / DECK, {"HEADER": header, "NETLIST": netlist, "MACRO": "olats_mod.spice"})
    values = figures(read_wrdata(folder / "top.dat"), sampling_capacitors(Path(netlist).read_text()))
    values["repeats"] = repeats
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"Error: top_bench: {missing} is not set; run it through signoff")
        return 1
    try:
        values = run(folder, header, netlist, Path.cwd())
    except (MeasureError, OSError) as error:
        print(f"Error: top_bench: {error}")
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
