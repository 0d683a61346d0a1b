# ----------------------------------------------------------------------------
# test_decimation.py    Known answers for the sinc² decimation
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from olats import decimation
from olats.measure import MeasureError

WINDOW = decimation.WINDOW
FULL_SCALE = decimation.FULL_SCALE

# ----------------------------------------------------------------------------
# Constant streams
# ----------------------------------------------------------------------------


def test_interface_constants():
    assert FULL_SCALE == 2**18
    assert WINDOW == 1024


def test_zeros_and_ones():
    assert decimation.sinc2(np.zeros(WINDOW, dtype=int)).tolist() == [0]
    assert decimation.sinc2(np.ones(3 * WINDOW, dtype=int)).tolist() == [FULL_SCALE] * 3


@pytest.mark.parametrize("phase", [0, 1])
def test_alternating_is_exactly_half(phase):
    bits = (np.arange(2 * WINDOW) + phase) % 2
    assert decimation.sinc2(bits).tolist() == [FULL_SCALE // 2] * 2


def test_one_result_per_complete_window():
    assert len(decimation.sinc2(np.ones(2 * WINDOW + WINDOW - 1, dtype=int))) == 2


def test_density():
    assert decimation.density(FULL_SCALE) == 1.0
    assert decimation.density(FULL_SCALE // 4) == 0.25
    assert decimation.density(0) == 0.0


# ----------------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------------


def test_single_bits_give_the_triangle():
    for position, weight in ((0, 0), (1, 1), (2, 2), (511, 511), (512, 512), (513, 511), (1023, 1)):
        bits = np.zeros(WINDOW, dtype=int)
        bits[position] = 1
        assert decimation.sinc2(bits).tolist() == [weight], position


@pytest.mark.parametrize("step", [1, 100, 512, 900, 1023])
def test_step_response(step):
    bits = np.zeros(WINDOW, dtype=int)
    bits[step:] = 1
    n = np.arange(step, WINDOW)
    assert decimation.sinc2(bits).tolist() == [int(np.minimum(n, WINDOW - n).sum())]


def test_late_step_in_both_directions():
    rising = np.zeros(WINDOW, dtype=int)
    rising[900:] = 1
    falling = 1 - rising
    assert decimation.sinc2(rising)[0] == sum(range(1, 124 + 1))
    assert decimation.sinc2(falling)[0] == FULL_SCALE - sum(range(1, 124 + 1))


def test_windows_do_not_overlap():
    bits = np.concatenate((np.ones(WINDOW, dtype=int), np.zeros(WINDOW, dtype=int)))
    assert decimation.sinc2(bits).tolist() == [FULL_SCALE, 0]
    assert decimation.sinc2(bits[::-1].copy()).tolist() == [0, FULL_SCALE]


def test_boxcars_in_cascade():
    generator = np.random.default_rng(3)
    bits = (generator.random(WINDOW) < 0.37).astype(int)
    first = np.convolve(bits, np.ones(512, dtype=int))[512:1024]
    assert decimation.sinc2(bits)[0] == first.sum()


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------


@pytest.mark.parametrize(
    "bits",
    [
        np.full(WINDOW, 2),
        np.full(WINDOW, 0.5),
        np.full(WINDOW, np.nan),
        np.full(WINDOW, -1),
        np.array(["1"] * WINDOW),
        np.ones((2, WINDOW), dtype=int),
        np.ones(WINDOW - 1, dtype=int),
        [],
    ],
    ids=["two", "half", "nan", "minus_one", "text", "two_dimensions", "short", "empty"],
)
def test_garbled_stream_fails(bits):
    with pytest.raises(MeasureError):
        decimation.sinc2(bits)


def test_one_bad_bit_fails():
    bits = np.ones(2 * WINDOW, dtype=int)
    bits[1500] = 3
    with pytest.raises(MeasureError):
        decimation.sinc2(bits)


@pytest.mark.parametrize("result", [-1, FULL_SCALE + 1, 0.5, float("nan"), "high", None])
def test_garbled_result_fails(result):
    with pytest.raises(MeasureError):
        decimation.density(result)
