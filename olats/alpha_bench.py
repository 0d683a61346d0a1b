# ----------------------------------------------------------------------------
# alpha_bench.py    Two-point residual of the front end against alpha
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import trim
from .block_runs import front_end_sweep
from .measure import MeasureError
from .model import balance
from .spice import link_shared_cells

ALPHAS = (6.0, 6.5, 7.0, 7.5, 8.0, 9.5)
WHOLE = (5.0, 6.0, 7.0, 8.0, 9.0, 10.0)
ROOM_HOT = (25.0, 85.0)
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19


def residual(sweep, alpha, trim_temps):
    """Worst two-point error of the ideal charge balance, C_V = C_DELTA / alpha."""
    mu = balance(sweep["vbe_a"] + sweep["vbe_b"], -alpha * (sweep["dvbe_a"] + sweep["dvbe_b"]))
    gain, offset = trim.two_point(sweep["temp"], mu, trim_temps)
    return trim.worst_error(sweep["temp"], mu, gain, offset)[0]


def figures(sweep):
    values = {}
    for alpha in sorted({*ALPHAS, *WHOLE}):
        label = f"{alpha:g}".replace(".", "p")
        values[f"trim_alpha_{label}_c"] = residual(sweep, alpha, trim.TRIM_TWO_POINT)
        values[f"room_hot_alpha_{label}_c"] = residual(sweep, alpha, ROOM_HOT)

    # dVBE above (kT/q) ln 8, transistor A
    kelvin = sweep["temp"] + 273.15
    excess = sweep["dvbe_a"] / (BOLTZMANN_OVER_Q * kelvin * math.log(8)) - 1
    values["dvbe_excess_cold_pct"] = float(excess[0] * 100)
    values["dvbe_excess_hot_pct"] = float(excess[-1] * 100)
    return values


def main():
    if os.environ.get("SIGNOFF_SEED"):
        print("Error: alpha_bench: the alpha sweep is run without mismatch")
        return 1
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        link_shared_cells(folder, Path.cwd())
        sweep = front_end_sweep(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path.cwd())
        values = figures(sweep)
    except KeyError as missing:
        print(f"Error: alpha_bench: {missing} is not set; run it through signoff")
        return 1
    except (MeasureError, OSError) as error:
        print(f"Error: alpha_bench: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
