# ----------------------------------------------------------------------------
# datasheet.py    Datasheet table of every row from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from .measure import MeasureError

OUTPUT = "doc/datasheet_rows.rst"

# Source of each bench's figures
# signoff labels every row of a configuration of kind models "schematic",
# also where the bench simulates the extracted first integrator, so the
# source is read from the netlist that the run gave each bench. signoff
# opens each cell of that netlist with a comment line, "* olats_int1,
# extracted by Magic" for a layout.
MODEL_BENCHES = {
    "trim":  "model, fed with transistor sweeps ({circuit})",
    "noise": "model, estimate from .noise ({circuit})",
}
NO_NETLIST = {
    "logic": "RTL in Icarus",
    "flow":  "routed layout, OpenROAD",
}

# Where a corner-free bench's figure stands
# signoff files the figures of a no_corners bench under tt, but the logic
# bench has no corner at all and the flow times its own two.
NO_CORNER = {
    "logic": "no corner",
    "flow":  "flow slow and fast",
}
CELL_HEADER = re.compile(r"(?m)^\*\s+(olats_\w+)\s*(?:,\s*(extracted by \S.*?))?\s*$")
DECK_CELL = re.compile(r"(?im)^\.subckt\s+(olats_\w+)")
NETLIST = "cells.spice"
DECK = "run.sp"

# Figure of merit
# FOM = P t_conv sigma^2, from the active power and the resolution of one run
# at one corner. A conversion is 1024 cycles of the 1.024 MHz clock.
POWER_FIGURE = "top.power_uw"
RESOLUTION_FIGURE = "noise.resolution_c_rms"
CONVERSION_S = 1024 / 1.024e6


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_rows(limits_path):
    """Rows of a limits file as (name, figure, limit text, low, high, unit, stretch)."""
    try:
        spec = tomllib.loads(Path(limits_path).read_text()).get("spec")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {limits_path}: {error}") from None
    if not spec:
        raise MeasureError(f"{limits_path} holds no rows")
    rows = []
    for entry in spec:
        if "min" not in entry and "max" not in entry:
            raise MeasureError(f"row {entry.get('name')} has no limit")
        unit = entry.get("unit", "")
        parts = []
        if "min" in entry:
            parts.append(f"at least {entry['min']:g} {unit}".strip())
        if "max" in entry:
            parts.append(f"at most {entry['max']:g} {unit}".strip())
        rows.append({"name": entry["name"], "figure": entry["figure"], "limit": ", ".join(parts),
                     "min": entry.get("min"), "max": entry.get("max"), "unit": unit,
                     "stretch": bool(entry.get("stretch", False))})
    return rows


def read_values(values_path):
    """Figures of a run as {row: [(where, value)]}; a garbled line is an error."""
    try:
        with open(values_path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {values_path}: {error}") from None
    if not lines or any(name not in lines[0] for name in ("row", "where", "value")):
        raise MeasureError(f"{values_path} has no row, where and value columns")
    values = {}
    for line in lines:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{values_path}: row {line['row']} at {line['where']} has no number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{values_path}: row {line['row']} at {line['where']} is {value}")
        values.setdefault(line["row"], []).append((line["where"], value))
    return values


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def worst(row, found):
    """Figure that lies closest to the limit, and where it was taken."""
    if not found:
        return None
    if row["max"] is not None:
        return max(found, key=lambda item: item[1])
    return min(found, key=lambda item: item[1])


def netlist_source(text, where="the netlist", deck=""):
    """Circuit of a bench's netlist: schematic, extracted layout, or which blocks are extracted.

    A deck that includes cells of its own has them written into it, so
    their subcircuits count as schematic too.
    """
    cells = CELL_HEADER.findall(text)
    if not cells:
        raise MeasureError(f"{where} has no cell headers")
    extracted = sorted({name for name, marked in cells if marked})
    inlined = set(DECK_CELL.findall(deck))
    schematic = sorted(({name for name, marked in cells if not marked} | inlined) - set(extracted))
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


def run_sources(spec_folder, benches):
    """Source of each bench from the netlists of its runs in spec_folder; every run of a bench must agree."""
    sources = {}
    for bench in sorted(set(benches)):
        if bench in NO_NETLIST:
            sources[bench] = NO_NETLIST[bench]
            continue
        paths = sorted((Path(spec_folder) / bench).glob(f"**/{NETLIST}"))
        if not paths:
            raise MeasureError(f"{spec_folder} holds no {NETLIST} of bench {bench}")
        found = set()
        for path in paths:
            deck = path.parent / DECK
            try:
                found.add(netlist_source(path.read_text(errors="replace"), path,
                                         deck.read_text(errors="replace") if deck.exists() else ""))
            except OSError as error:
                raise MeasureError(f"cannot read {path}: {error}") from None
        if len(found) != 1:
            raise MeasureError(f"the runs of bench {bench} simulate different netlists: {'; '.join(sorted(found))}")
        circuit = found.pop()
        sources[bench] = MODEL_BENCHES[bench].format(circuit=circuit) if bench in MODEL_BENCHES else circuit
    return sources


def bench_of(row):
    return row["figure"].split(".")[0]


def place(row, found):
    """Where a figure was taken, in the datasheet's words."""
    if found is None:
        return ""
    return NO_CORNER.get(bench_of(row), found[0])


def source(row, sources):
    bench = bench_of(row)
    if bench not in sources:
        raise MeasureError(f"bench {bench} of row {row['name']} has no source")
    return sources[bench]


def measured_sources(rows, values, spec_folder):
    """Sources of the benches that gave a figure in this run; the others read 'not run'."""
    benches = {bench_of(row) for row in rows if values.get(row["name"])}
    sources = run_sources(spec_folder, benches)
    return sources | {bench_of(row): "not run" for row in rows if bench_of(row) not in sources}


# ----------------------------------------------------------------------------
# Figure of merit
# ----------------------------------------------------------------------------

def figure_of_merit(power_uw, resolution_c):
    """Energy of a conversion times the variance of a reading, in J K^2."""
    if not (power_uw > 0 and resolution_c > 0):
        raise MeasureError(f"power {power_uw} uW and resolution {resolution_c} C must be positive")
    return power_uw * 1e-6 * CONVERSION_S * resolution_c ** 2


def merit(rows, values):
    """Figure of merit at each place where the run gives both the power and the resolution, as [(where, J K^2)]."""
    def by_place(figure):
        for row in rows:
            if row["figure"] == figure and values.get(row["name"]):
                return dict(values[row["name"]])
        return {}
    power, resolution = by_place(POWER_FIGURE), by_place(RESOLUTION_FIGURE)
    return [(where, figure_of_merit(power[where], resolution[where])) for where in power if where in resolution]


def merit_text(rows, values):
    found = merit(rows, values)
    if not found:
        figure = ("is not measured, because the run gives no active power and resolution at the same "
                  "corner")
    else:
        figure = "is " + ", ".join(f"{fom * 1e9:.3g} nJ·K² at {where}" for where, fom in found)
    return wrap(f"The energy-resolution figure of merit FOM = P·t_conv·σ², with the active power "
                f"({POWER_FIGURE}) and the resolution ({RESOLUTION_FIGURE}) of this run at the same corner and "
                f"t_conv = {CONVERSION_S * 1e3:.3f} ms, {figure}.")


SPECIFICATION = ("The table below gives every row of the specification with its limit, the figure closest to "
                 "that limit over the corners and samples of the row, the corner that gave it, its source and the run "
                 "that made it")
OWN = ("The table below gives the project's own rows, which guard the fixes of the design review and the "
       "crossed corners, in the same way")


def wrap(text, width=76):
    words, line, wrapped = text.split(), "", []
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            wrapped.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    wrapped.append(line)
    return wrapped


def table(rows, values, run, sources, intro=SPECIFICATION, fom=False):
    wrapped = wrap(f"{intro} ({run}).")
    lines = [
        ".. Generated by olats/datasheet.py from the figures of a sign-off run; do not edit.",
        "",
        *wrapped,
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 26 16 12 14 22 10",
        "",
        "   * - Row",
        "     - Limit",
        "     - Worst figure",
        "     - Where",
        "     - Source",
        "     - Status",
    ]
    for row in rows:
        found = worst(row, values.get(row["name"], []))
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        figure = "not measured" if found is None else f"{found[1]:.4g} {row['unit']}".strip()
        lines += [f"   * - {name}", f"     - {row['limit']}", f"     - {figure}", f"     - {place(row, found)}",
                  f"     - {source(row, sources)}", f"     - {status(row, found)}"]
    if fom:
        lines += ["", *merit_text(rows, values)]
    return "\n".join(lines) + "\n"


def status(row, found):
    if found is None:
        return "not measured"
    value = found[1]
    met = (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])
    return "met" if met else "missed"


def markdown(rows, values, sources):
    """The same rows as a Markdown table with each row's status, for the README."""
    lines = ["| Row | Limit | Worst figure | Where | Source | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        found = worst(row, values.get(row["name"], []))
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        figure = "" if found is None else f"{found[1]:.4g} {row['unit']}".strip()
        lines.append(f"| {name} | {row['limit']} | {figure} | {place(row, found)} | {source(row, sources)} "
                     f"| {status(row, found)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table from sign-off runs")
    parser.add_argument("--run", required=True, help="name of the run, printed in the table")
    parser.add_argument("pairs", nargs="+", metavar="LIMITS=VALUES",
                        help="a limits file and the values.csv of its configuration's run")
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--markdown", help="also write the table with each row's status as Markdown here")
    parser.add_argument("--own", action="store_true", help="the rows are the project's own, not the specification's")
    arguments = parser.parse_args(argv)
    try:
        rows, values, sources = [], {}, {}
        for pair in arguments.pairs:
            limits, _, found = pair.partition("=")
            if not found:
                raise MeasureError(f"{pair} is not LIMITS=VALUES")
            these_rows, these_values = read_rows(limits), read_values(found)
            these = measured_sources(these_rows, these_values, Path(found).parent)
            if clash := [bench for bench in these if bench in sources and sources[bench] != these[bench]
                         and "not run" not in (sources[bench], these[bench])]:
                raise MeasureError(f"bench {', '.join(clash)} ran on different netlists in the given runs")
            sources |= {bench: label for bench, label in these.items() if label != "not run" or bench not in sources}
            rows += these_rows
            values |= these_values
        intro = OWN if arguments.own else SPECIFICATION
        text = table(rows, values, arguments.run, sources, intro, fom=not arguments.own)
    except MeasureError as error:
        print(f"Error: datasheet: {error}")
        return 1
    Path(arguments.out).write_text(text)
    if arguments.markdown:
        Path(arguments.markdown).write_text(markdown(rows, values, sources))
    return 0


if __name__ == "__main__":
    sys.exit(main())
