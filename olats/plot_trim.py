# ----------------------------------------------------------------------------
# plot_trim.py    Density and trimmed error of every trim sample
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import trim
from .measure import MeasureError

COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


def load(folder):
    """Every trim.json under folder, as dicts with numpy temperature and density."""
    records = []
    for path in sorted(Path(folder).glob("**/trim.json")):
        try:
            record = json.loads(path.read_text())
            record["temp"] = np.asarray(record["temp"], dtype=float)
            record["mu"] = np.asarray(record["mu"], dtype=float)
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise MeasureError(f"{path}: {error}") from None
        if record["temp"].shape != record["mu"].shape or record["temp"].size < trim.LEAST_POINTS:
            raise MeasureError(f"{path}: temperature and density differ in length or are too short")
        records.append(record)
    if not records:
        raise MeasureError(f"no trim.json under {folder}")
    return records


def two_point_error(record):
    gain, offset = trim.two_point(record["temp"], record["mu"], trim.TRIM_TWO_POINT)
    return gain * record["mu"] + offset - record["temp"]


def plot(records, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 6.0), sharex=True)
    for record in records:
        colour = COLOURS.get(record.get("corner"), "black")
        upper.plot(record["temp"], record["mu"], color=colour, linewidth=0.7)
        lower.plot(record["temp"], two_point_error(record), color=colour, linewidth=0.7)
    for corner, colour in COLOURS.items():
        upper.plot([], [], color=colour, label=corner)
    upper.legend(loc="upper left", fontsize=8)
    upper.set_ylabel("density μ")
    upper.set_title(title, fontsize=9)
    lower.axhline(2.0, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(-2.0, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylabel("two-point trimmed error (°C)")
    lower.set_xlabel("temperature (°C)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot of the trim bench's samples")
    parser.add_argument("folder", help="run folder of a signoff run or sim of bench trim")
    parser.add_argument("--title", required=True, help="the run that made the figures")
    parser.add_argument("--out", default="doc/trim_error.png")
    arguments = parser.parse_args(argv)
    try:
        records = load(arguments.folder)
    except MeasureError as error:
        print(f"Error: plot_trim: {error}")
        return 1
    plot(records, arguments.title, arguments.out)
    print(f"samples = {len(records)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
