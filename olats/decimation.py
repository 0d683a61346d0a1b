# ----------------------------------------------------------------------------
# decimation.py    Sinc² decimation of the bitstream, as in olats_decim
# ----------------------------------------------------------------------------

import numpy as np

from .measure import MeasureError

BOXCAR = 512
WINDOW = 2 * BOXCAR
FULL_SCALE = BOXCAR**2

# Two boxcars of 512 in cascade span 1023 bits, so bit 0 of each window
# carries no weight: w[n] = min(n, 1024 - n).
WEIGHTS = np.concatenate(([0], np.convolve(np.ones(BOXCAR, dtype=np.int64), np.ones(BOXCAR, dtype=np.int64))))


def sinc2(bits):
    """One result per complete window of the stream, which starts at the first bit after the holdoff."""
    stream = np.asarray(bits)
    if stream.ndim != 1 or stream.dtype.kind not in "biuf":
        raise MeasureError("the bitstream must be a flat sequence of numbers")
    if not np.all((stream == 0) | (stream == 1)):
        raise MeasureError("the bitstream holds a value other than 0 or 1")
    windows = len(stream) // WINDOW
    if windows == 0:
        raise MeasureError(f"the bitstream holds {len(stream)} bits, fewer than one window of {WINDOW}")

    blocks = stream[: windows * WINDOW].astype(np.int64).reshape(windows, WINDOW)
    return blocks @ WEIGHTS


def density(result):
    """Bit density of one result."""
    try:
        value = float(result)
    except (TypeError, ValueError):
        raise MeasureError(f"{result!r} is not a decimator result") from None
    if not 0 <= value <= FULL_SCALE or value != int(value):
        raise MeasureError(f"{result} is not a decimator result (0 to {FULL_SCALE})")
    return value / FULL_SCALE
