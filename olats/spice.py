# ----------------------------------------------------------------------------
# spice.py    ngspice runs of the command benches
# ----------------------------------------------------------------------------

import fcntl
import multiprocessing
import os
import re
import resource
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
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

# A charge tolerance of 0.1 pC (chgtol, 10 fC by default) loosens the time
# step only where a capacitor holds less charge, in the control cells and
# the parasitics, and takes a quarter to a third off the CPU time of the
# trim runs and of the macro's transient. A trim run then stops more often
# at the diode at the first phase edge, where a stop costs little, so these
# come first and the plain ladder follows (design notes, section 13.8).
LOOSE_CHARGE = tuple(f"chgtol=1e-13 {options}".strip() for options in TOLERANCES[:2]) + TOLERANCES

# A stop can also name the diode's own node A or B in place of the instance.
STALL = re.compile(r'(?im)timestep too small.*(npn13g2|trouble with node "(\w+\.)*[ab]")')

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


def transient(folder, name, template, values, tolerances=TOLERANCES):
    """One transient, repeated with the next tolerance after a stall. Returns the log and the repeats."""
    for repeats, options in enumerate(tolerances):
        try:
            return simulate(folder, name, fill(template, values | {"OPTIONS": options})), repeats
        except Stalled as stall:
            if repeats == len(tolerances) - 1:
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


# ----------------------------------------------------------------------------
# Simulation slots
# ----------------------------------------------------------------------------
# CI starts every run of a configuration at once, and dozens of trim samples
# sharing the cores each took far more CPU time than a sample run alone
# (design notes, section 13.5). A bench can therefore wait for one of a fixed
# number of lock files in a folder (a setting FOLDER:COUNT) before it
# simulates.

SLOT_POLL = 2.0


def slot_setting(text):
    """Folder and count of a slot setting FOLDER:COUNT; a garbled setting is an error."""
    folder, _, count = text.rpartition(":")
    if not folder or not count.isdigit() or int(count) < 1:
        raise MeasureError(f"the slot setting {text!r} is not FOLDER:COUNT with a count of 1 or more")
    if not Path(folder).is_dir():
        raise MeasureError(f"the slot folder {folder} does not exist")
    return Path(folder), int(count)


@contextmanager
def slot(setting=None, poll=SLOT_POLL):
    """Holds one free slot of setting (FOLDER:COUNT) while the block runs; no wait without a setting."""
    if not setting:
        yield None
        return
    folder, count = slot_setting(setting)
    while True:
        for number in range(count):
            handle = open(folder / f"slot{number}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll)


def bench_main(name, run, note=None, slots=None):
    """Entry of a command bench under signoff: run(folder, header, netlist, root, temp, vdd) gives the figures.

    With slots (FOLDER:COUNT) the run first waits for a free simulation slot.
    """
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
        with slot(slots):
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
