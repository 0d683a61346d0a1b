# ----------------------------------------------------------------------------
# test_noise.py    Known answers for the noise integration and kT/C
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from olats import noise
from olats.measure import MeasureError
from olats.netlist import node_capacitance

KT = noise.BOLTZMANN * 300.15
FREQUENCY = np.geomspace(1.0, 1e10, 201)
TRIANGLE = np.concatenate(([0], np.convolve(np.ones(512), np.ones(512))))


def flat(level, frequency=FREQUENCY):
    return np.full(frequency.shape, level)


# ----------------------------------------------------------------------------
# kT/C
# ----------------------------------------------------------------------------


def test_kt_over_c_of_one_picofarad():
    assert noise.kt_over_c(1e-12, 27.0) == pytest.approx(64.37e-6, rel=1e-3)


def test_kt_over_c_falls_as_root_of_capacitance():
    assert noise.kt_over_c(4e-12, 27.0) == pytest.approx(0.5 * noise.kt_over_c(1e-12, 27.0), rel=1e-12)
    assert noise.kt_over_c(1e-12, -40.0) < noise.kt_over_c(1e-12, 85.0)


@pytest.mark.parametrize("capacitance, temp", [(0.0, 27.0), (-1e-12, 27.0), (1e-12, -300.0), (1e-12, math.nan)])
def test_kt_over_c_refuses_nonsense(capacitance, temp):
    with pytest.raises(MeasureError):
        noise.kt_over_c(capacitance, temp)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------


def test_band_of_white_noise():
    assert noise.band(FREQUENCY, flat(10e-9), 1e3, 1e6) == pytest.approx(1e-16 * (1e6 - 1e3), rel=1e-9)


def test_band_of_doubled_density_is_four_times():
    single = noise.band(FREQUENCY, flat(10e-9), 10.0, 1e5)
    assert noise.band(FREQUENCY, flat(20e-9), 10.0, 1e5) == pytest.approx(4 * single, rel=1e-9)


def test_band_of_flicker_noise():
    density = np.sqrt(1e-12 / FREQUENCY)
    assert noise.band(FREQUENCY, density, 10.0, 1e4) == pytest.approx(1e-12 * math.log(1e3), rel=2e-3)


@pytest.mark.parametrize("damage", ["nan", "zero", "negative", "falling", "short", "length"])
def test_garbled_spectrum_fails(damage):
    frequency, density = FREQUENCY.copy(), flat(1e-8)
    if damage == "nan":
        density[50] = math.nan
    elif damage == "zero":
        density[50] = 0.0
    elif damage == "negative":
        density[50] = -1e-8
    elif damage == "falling":
        frequency = frequency[::-1].copy()
    elif damage == "short":
        frequency, density = frequency[:5], density[:5]
    elif damage == "length":
        density = density[:-1]
    with pytest.raises(MeasureError):
        noise.band(frequency, density, 10.0, 1e5)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(MeasureError):
        noise.band(FREQUENCY, flat(1e-8), 0.1, 1e3)


def test_read_spectrum(tmp_path):
    path = tmp_path / "spectrum.dat"
    rows = "".join(f" {f:.10e}  {1e-8:.10e}\n" for f in FREQUENCY)
    path.write_text(" frequency         onoise_spectrum\n" + rows)
    frequency, density = noise.read_spectrum(path)
    assert frequency[-1] == pytest.approx(1e10) and density[0] == pytest.approx(1e-8)
    path.write_text(" frequency         inoise_spectrum\n" + rows)
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "missing.dat")


# ----------------------------------------------------------------------------
# Conversion weighting
# ----------------------------------------------------------------------------


def test_weighting_at_zero_is_one_over_sum_of_squares():
    weights = TRIANGLE / TRIANGLE.sum()
    assert noise.weighting(TRIANGLE, [0.0])[0] == pytest.approx(1 / np.sum(weights**2), rel=1e-9)


def test_weighting_has_zeros_every_boxcar():
    assert noise.weighting(TRIANGLE, [noise.CLOCK / 512, 3 * noise.CLOCK / 512])[0] < 1e-12


def test_weighting_averages_to_one_over_half_the_clock():
    grid = np.linspace(0, noise.CLOCK / 2, 20001)
    found = noise.weighting(TRIANGLE, grid)
    mean = np.sum(0.5 * (found[1:] + found[:-1]) * np.diff(grid)) / grid[-1]
    assert mean == pytest.approx(1.0, rel=2e-3)


def test_white_noise_counts_in_full():
    # white to 10 GHz: the samples are independent, so a cycle sees the whole band
    assert noise.cycle_variance(FREQUENCY, flat(10e-9), TRIANGLE) == pytest.approx(1e-16 * 1e10, rel=1e-3)


def test_slow_noise_is_not_averaged():
    # a narrow band near 14 Hz is a constant over one conversion, so it
    # counts 1 / sum(w^2) times, about 768, against white noise a cycle
    frequency = np.geomspace(1.0, 1e10, 2001)
    density = 1e-6 * np.exp(-50 * np.log10(frequency / 14) ** 2) + 1e-18
    weights = TRIANGLE / TRIANGLE.sum()
    inside = noise.band(frequency, density, 1.0, 1e10)
    found = noise.cycle_variance(frequency, density, TRIANGLE)
    assert found == pytest.approx(inside / np.sum(weights**2), rel=0.02)
    assert found == pytest.approx(768 * inside, rel=0.02)


def test_cycle_variance_needs_the_low_end():
    frequency = np.geomspace(10.0, 1e10, 181)
    with pytest.raises(MeasureError):
        noise.cycle_variance(frequency, flat(1e-8, frequency), TRIANGLE)


# ----------------------------------------------------------------------------
# Device checks
# ----------------------------------------------------------------------------


def device(current_density, ohms):
    inoise = np.sqrt(current_density + 1e-20 / FREQUENCY)
    return FREQUENCY, inoise * ohms, inoise


def test_resistor_makes_thermal_noise():
    frequency, onoise, inoise = device(4 * KT / 10e3, 10e3)
    assert noise.resistor_ratio(frequency, onoise, inoise, 27.0) == pytest.approx(1.0, rel=1e-3)


def test_resistor_at_twice_its_noise_fails():
    frequency, onoise, inoise = device(2 * 4 * KT / 10e3, 10e3)
    ratio = noise.resistor_ratio(frequency, onoise, inoise, 27.0)
    assert ratio == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.within("rppd_noise_ratio", ratio, 0.9, 1.1)


def test_channel_gamma_of_a_mos_diode():
    gm = 20e-6
    frequency, onoise, inoise = device(4 * KT * (2 / 3) * gm, 1 / gm)
    assert noise.channel_gamma(frequency, onoise, inoise, 27.0) == pytest.approx(2 / 3, rel=1e-3)


def test_shot_ratio_of_a_bipolar_diode():
    inoise = np.sqrt(np.full(FREQUENCY.shape, 2 * noise.CHARGE * 16e-6))
    assert noise.shot_ratio(FREQUENCY, inoise, 16e-6) == pytest.approx(1.0, rel=1e-9)
    assert noise.shot_ratio(FREQUENCY, inoise, 8e-6) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.shot_ratio(FREQUENCY, inoise, 0.0)


def test_silent_device_fails():
    frequency, onoise, inoise = device(4 * KT / 10e3, 10e3)
    inoise[100:] = 0.0
    with pytest.raises(MeasureError):
        noise.resistor_ratio(frequency, onoise, inoise, 27.0)


def test_within_refuses_nan():
    with pytest.raises(MeasureError):
        noise.within("npn_shot_ratio", math.nan, 0.5, 2.0)


# ----------------------------------------------------------------------------
# Noise a cycle
# ----------------------------------------------------------------------------

PARTS = dict(c_sampled=400e-15, c_i1=600e-15, c_other=1e-12, front_end=1e-8,
             summing_low=4e-8, integrate_high=9e-8, reset_high=16e-8)


def test_int1_cycle_known_answer():
    parts = noise.int1_cycle(**PARTS)
    assert set(parts) == {"front_end", "opamp_low", "integrate_high", "reset_high"}
    assert parts["front_end"] == pytest.approx((4 / 6) ** 2 * 1e-8, rel=1e-9)
    assert parts["opamp_low"] == pytest.approx((10 / 6) ** 2 * 4e-8, rel=1e-9)
    assert parts["integrate_high"] == pytest.approx(9e-8, rel=1e-9)
    assert parts["reset_high"] == pytest.approx(16e-8, rel=1e-9)


def test_int1_cycle_refuses_a_summing_node_smaller_than_its_parts():
    with pytest.raises(MeasureError):
        noise.int1_cycle(**(PARTS | {"c_other": 300e-15}))
    with pytest.raises(MeasureError):
        noise.int1_cycle(**(PARTS | {"reset_high": -1e-9}))


# ----------------------------------------------------------------------------
# Double sampling
# ----------------------------------------------------------------------------


def test_double_sampling_known_answers():
    # zero at DC and every clock, 4 at odd multiples of the clock, 2 at half
    found = noise.double_sampling([0.0, noise.CLOCK / 2, noise.CLOCK, 2 * noise.CLOCK])
    assert found == pytest.approx([0.0, 2.0, 4.0, 0.0], abs=1e-12)
    low = 1e3
    assert noise.double_sampling([low])[0] == pytest.approx((np.pi * low / noise.CLOCK) ** 2, rel=1e-5)


def test_double_sampling_suppresses_flicker_noise():
    # 1/f noise below an eighth of the clock: the weighted band grows as the
    # square of the band edge, about (pi/(2 clock))^2 * A * split^2 * 2
    frequency = np.geomspace(1.0, 1e10, 2001)
    density = np.sqrt(1e-12 / frequency)
    split = noise.CLOCK / 8
    plain = noise.weighted_band(frequency, density, TRIANGLE, split=split)
    found = noise.weighted_band(frequency, density, TRIANGLE, split=split, compensated=True)
    expected = 1e-12 * (np.pi / (2 * noise.CLOCK)) ** 2 * 4 * split**2 / 2
    assert found == pytest.approx(expected, rel=0.05)
    assert found < plain / 1000


@pytest.mark.parametrize("centre", [14.0, 3e5])
def test_double_sampling_of_a_narrow_band(centre):
    # a narrow band is weighted by the transfer at its centre; the transfer
    # of a full period, T in place of T/2, would be four times this at 14 Hz
    frequency = np.geomspace(1.0, 1e10, 4001)
    density = 1e-6 * np.exp(-2000 * np.log10(frequency / centre) ** 2) + 1e-18
    plain = noise.weighted_band(frequency, density, TRIANGLE)
    found = noise.weighted_band(frequency, density, TRIANGLE, compensated=True)
    expected = 4 * np.sin(np.pi * centre / (2 * noise.CLOCK)) ** 2
    assert found / plain == pytest.approx(expected, rel=0.03)


def test_kept_charge_of_correlated_and_independent_parts():
    # joined equal to summing: fully correlated, amplitudes add
    summing = flat(3e-9)
    frequency, found = noise.kept_charge(FREQUENCY, summing, summing, 2 * summing, 0.5)
    assert found == pytest.approx(np.full(FREQUENCY.shape, 1.5 * 3e-9), rel=1e-9)
    # independent: powers add
    joined = flat(4e-9)
    both = np.sqrt(summing**2 + joined**2)
    frequency, found = noise.kept_charge(FREQUENCY, summing, joined, both, 0.5)
    assert found == pytest.approx(np.sqrt((0.5 * 3e-9) ** 2 + (4e-9) ** 2), rel=1e-9)
    # ratio 1 is the spectrum of both, whatever the correlation
    both = flat(2e-9)
    frequency, found = noise.kept_charge(FREQUENCY, summing, joined, both, 1.0)
    assert found == pytest.approx(both, rel=1e-9)


def test_kept_charge_refuses_spectra_of_no_one_network():
    summing = flat(3e-9)
    with pytest.raises(MeasureError):
        noise.kept_charge(FREQUENCY, summing, summing, 3 * summing, 0.5)
    with pytest.raises(MeasureError):
        noise.kept_charge(FREQUENCY, summing, summing, 2 * summing, -0.1)


def test_gain_ratio_in_the_loop_band():
    frequency = FREQUENCY
    summing = np.sqrt(1e-14 + 1e-10 / frequency)
    across = 1.7 * summing
    across[frequency > 1e8] *= 0.1
    assert noise.gain_ratio(frequency, across, summing) == pytest.approx(1.7, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.gain_ratio(frequency, across, summing, low=2e6, high=2.2e6)


def test_decision_mix_in_both_orders():
    assert noise.decision_mix(0.3, 1.0, 3.0) == pytest.approx(2.4)
    assert noise.decision_mix(0.3, 3.0, 1.0) == pytest.approx(1.6)
    for mu in (0.0, 1.0, math.nan):
        with pytest.raises(MeasureError):
            noise.decision_mix(mu, 1.0, 3.0)


def test_resolution_of_known_densities():
    densities = 0.355 + np.array([1.0, -1.0, 1.0, -1.0]) * 1e-4
    expected = np.std(densities * 844.8, ddof=1)
    assert noise.resolution(densities, 844.8) == pytest.approx(expected, rel=1e-9)
    assert noise.resolution(0.355 + 2 * (densities - 0.355), 844.8) == pytest.approx(2 * expected, rel=1e-9)


@pytest.mark.parametrize("densities", [[0.3], [0.3, math.nan, 0.31], [[0.3, 0.31], [0.3, 0.31]]])
def test_resolution_refuses_garbled_results(densities):
    with pytest.raises(MeasureError):
        noise.resolution(densities, 844.8)


# ----------------------------------------------------------------------------
# Capacitors from the netlist
# ----------------------------------------------------------------------------

FLAT = """.subckt olats_int1 vdd vss a b y1p y1n sump sumn
X1 y1p fp cap_cmim l=8.1u w=8.1u
X2 y1n fp cap_cmim l=8.1u w=8.1u
X3 fp ep cap_cmim l=6.25u w=6.25u
Cw1 fp vss 2e-14
Cw2 sump fp 5e-15
X4 fp p2 sump vss sg13_lv_nmos w=0.15u l=0.13u
.ends
"""


def test_node_capacitance_known_answer():
    cmim = 2 * (1.5e-15 * 8.1**2 + 40e-18 * 4 * 8.1) + 1.5e-15 * 6.25**2 + 40e-18 * 4 * 6.25
    assert node_capacitance(FLAT, "fp", leave_out=("sump",)) == pytest.approx(cmim + 2e-14, rel=1e-9)
    assert node_capacitance(FLAT, "fp") == pytest.approx(cmim + 2.5e-14, rel=1e-9)


def test_node_capacitance_of_a_bare_node_fails():
    with pytest.raises(MeasureError):
        node_capacitance(FLAT, "fn")
