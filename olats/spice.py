# ----------------------------------------------------------------------------
# spice.py    ngspice runs of the command benches
# ----------------------------------------------------------------------------

import multiprocessing
import os
import re
import resource
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .measure import MeasureError

# Tolerances of a transient
# A transient of the front end can stop with 'timestep too small' at an
# npn13G2 diode near a phase edge, and where it stops moves with any change
# of the deck (design notes, section 5). A change of the print step leaves
# the stop where it is, but a change of reltol or trtol moves it. Such a run
# is repeated with the next tolerance, and the bench prints how many runs
# were repeated. reltol 8e-5 and 5e-5 are tighter than the default of the
# header. The last step rescued a trim run at ss_cold that stopped with each
# of the others (design notes, section 7.4.8).
TOLERANCES = ("", "reltol=8e-5", "trtol=10", "reltol=5e-5")
STALL = re.compile(r"(?im)timestep too small.*npn13g2")

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                     r"no such command|unable to open|undefined parameter|too (few|many) parameters|can't find")

SHARED_CELLS = ("olats_ota.spice", "olats_lsh.spice")


class Stalled(MeasureError):
    pass


def fill(template, values):
    text = Path(template).read_text()
    for name, value in values.items():
        marker = f"@{name}@"
        if marker not in text:
            raise MeasureError(f"{template} has no {marker}")
        text = text.replace(marker, str(value))
    if left := re.findall(r"@[A-Z]+@", text):
        raise MeasureError(f"{template} leaves {', '.join(left)} unfilled")
    return text


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    written = log.read_text(errors="replace")
    found = FAILURE.search(written)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        kind = Stalled if STALL.search(written) else MeasureError
        raise kind(f"ngspice failed in {name}: {reason}; see {log}")
    return written


def transient(folder, name, template, values):
    """One transient, repeated with the next tolerance after a stall. Returns the log and the repeats."""
    for repeats, options in enumerate(TOLERANCES):
        try:
            return simulate(folder, name, fill(template, values | {"OPTIONS": options})), repeats
        except Stalled as stall:
            if repeats == len(TOLERANCES) - 1:
                raise MeasureError(f"{stall} (with every tolerance)") from None
            (folder / f"{name}.log").rename(folder / f"{name}.stalled{repeats}.log")


def link_shared_cells(folder, root):
    """The integrator netlists include their opamp and level shifter by bare file name."""
    for name in SHARED_CELLS:
        link = folder / name
        if not link.exists():
            link.symlink_to(root / "cells" / name)


def cpu_seconds():
    """CPU time of every finished child process, ngspice runs included."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def side_by_side(background, arguments, foreground):
    """background(*arguments) in a process of its own while foreground() runs here.

    Returns both results and the CPU time of foreground's finished children.
    The other process is reaped only after foreground returns, so none of
    its CPU time is counted there.
    """
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork")) as pool:
        later = pool.submit(background, *arguments)
        start = cpu_seconds()
        result = foreground()
        used = cpu_seconds() - start
        return later.result(), result, used


def bench_main(name, run, note=None):
    """Entry of a command bench under signoff: run(folder, header, netlist, root, temp, vdd) gives the figures."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"Error: {name}: {missing} is not set; run it through signoff")
        return 1
    except ValueError as error:
        print(f"Error: {name}: SIGNOFF_TEMP or SIGNOFF_VDD is not a number: {error}")
        return 1
    try:
        figures = run(folder, header, netlist, Path.cwd(), temp, vdd)
    except (MeasureError, OSError, ImportError) as error:
        print(f"Error: {name}: {error}")
        return 1
    figures["cpu_s"] = cpu_seconds()
    if note:
        print(note)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
