# ----------------------------------------------------------------------------
# plot_noise.py    Opamp noise and conversion spread of bench noise
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError
from .plot_trim import COLOURS


def load(folder):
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


def plot(records, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for corner, record in records.items():
        colour = COLOURS.get(corner, "black")
        left.loglog(record["frequency_hz"], record["opamp_noise_v_rthz"] * 1e9, color=colour, label=corner)
        spread = np.std(record["readings_c"])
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot of bench noise's estimate")
    parser.add_argument("folder", help="run folder of a signoff run or sim of bench noise")
    parser.add_argument("--title", required=True, help="the run that made the figures")
    parser.add_argument("--out", default="doc/resolution.png")
    arguments = parser.parse_args(argv)
    try:
        records = load(arguments.folder)
    except MeasureError as error:
        print(f"Error: plot_noise: {error}")
        return 1
    plot(records, arguments.title, arguments.out)
    print(f"corners = {len(records)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
