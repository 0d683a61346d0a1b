# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the runs of benches trim and noise
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import trim
from .measure import MeasureError

COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def load_trim(folder):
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


def plot_trim(records, title, out):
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


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def load_noise(folder):
    """Every noise.json under folder, keyed by corner."""
    records = {}
    for path in sorted(Path(folder).glob("**/noise.json")):
        try:
            record = json.loads(path.read_text())
            record["readings_c"] = np.asarray(record["readings_c"], dtype=float)
            record["frequency_hz"] = np.asarray(record["frequency_hz"], dtype=float)
            record["opamp_noise_v_rthz"] = np.asarray(record["opamp_noise_v_rthz"], dtype=float)
            corner = record["corner"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise MeasureError(f"{path}: {error}") from None
        if record["readings_c"].size < 2 or record["frequency_hz"].shape != record["opamp_noise_v_rthz"].shape:
            raise MeasureError(f"{path}: too few readings or a garbled spectrum")
        records[corner] = record
    if not records:
        raise MeasureError(f"no noise.json under {folder}")
    return records


def plot_noise(records, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for corner, record in records.items():
        colour = COLOURS.get(corner, "black")
        left.loglog(record["frequency_hz"], record["opamp_noise_v_rthz"] * 1e9, color=colour, label=corner)
        spread = np.std(record["readings_c"], ddof=1)
        right.hist(record["readings_c"], bins=16, histtype="step", color=colour,
                   label=f"{corner}, {spread:.3f} °C rms")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("opamp input noise (nV/√Hz)")
    left.grid(True, which="both", linewidth=0.3)
    left.legend(fontsize=8)
    right.set_xlabel("reading less its mean (°C)")
    right.set_ylabel("conversions")
    right.legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ----------------------------------------------------------------------------
# Layout picture
# ----------------------------------------------------------------------------

LAYOUT_CHECKS = ("drc", "lvs", "pex")


def load_layout(folder):
    """Verdict and first item text of DRC, LVS and extraction from the report.json of a signoff run."""
    path = Path(folder) / "report.json"
    try:
        checks = json.loads(path.read_text())["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    found = {}
    for name in LAYOUT_CHECKS:
        check = checks.get(name) if isinstance(checks, dict) else None
        if not isinstance(check, dict) or "status" not in check:
            raise MeasureError(f"{path} holds no {name} check")
        items = check.get("items") or [{}]
        found[name] = (check["status"], items[0].get("text", ""))
    return found


def layout_caption(checks):
    words = {"drc": "DRC", "lvs": "LVS", "pex": "extraction"}
    parts = []
    for name, (status, text) in checks.items():
        verdict = "passed" if status == "pass" else f"did not pass ({status})"
        parts.append(f"{words[name]} {verdict}" + (f", {text}" if name == "lvs" and text else ""))
    return "; ".join(parts)


def plot_layout(checks, title, out, image, width_um, height_um):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not (width_um > 0 and height_um > 0):
        raise MeasureError(f"layout box {width_um} by {height_um} um is empty")
    picture = plt.imread(image)
    figure, axes = plt.subplots(figsize=(6.0, 6.0 * min(1.6, height_um / width_um) + 0.6))
    axes.imshow(picture, extent=(0, width_um, 0, height_um))
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"olats_int1, {width_um:.0f} µm by {height_um:.0f} µm, {title}\n{layout_caption(checks)}",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

KINDS = {"trim": (load_trim, plot_trim), "noise": (load_noise, plot_noise)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plot from a run folder of bench trim or noise, or of the drawn block")
    parser.add_argument("kind", choices=sorted([*KINDS, "layout"]))
    parser.add_argument("folder", help="run folder of a signoff run or sim")
    parser.add_argument("--title", required=True, help="the run that made the figures")
    parser.add_argument("--out", required=True)
    parser.add_argument("--image", help="layout: the bare picture that layout/plot.py wrote")
    parser.add_argument("--box", help="layout: the JSON of the cell's width and height in um that it wrote")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "layout":
            checks = load_layout(arguments.folder)
            box = read_box(arguments.box)
            plot_layout(checks, arguments.title, arguments.out, arguments.image, *box)
            print(f"checks = {len(checks)}")
            return 0
        load, plot = KINDS[arguments.kind]
        records = load(arguments.folder)
    except MeasureError as error:
        print(f"Error: plots: {error}")
        return 1
    plot(records, arguments.title, arguments.out)
    print(f"records = {len(records)}")
    return 0


def read_box(path):
    try:
        box = json.loads(Path(path).read_text())
        return float(box["width_um"]), float(box["height_um"])
    except (OSError, TypeError, ValueError, KeyError) as error:
        raise MeasureError(f"layout box {path}: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
