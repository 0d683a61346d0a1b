# ----------------------------------------------------------------------------
# noise.py    Noise spectra, kT/C and noise per modulator cycle
# ----------------------------------------------------------------------------

import math

import numpy as np

from .measure import MeasureError, column, read_wrdata

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CLOCK = 1.024e6

# Band edges
# Flicker noise is integrated from 1 Hz, a second of readings. Below SPLIT
# both loops of the first integrator hold the summing node at the opamp's
# own input noise, so its values at the ends of reset and of the next
# integrate phase, half a period apart, are taken as one process. Above it
# each end is taken as a new sample.
LOWEST = 1.0
SPLIT = CLOCK / 8
LEAST_POINTS = 20


def kelvin(temp_c):
    value = float(temp_c) + 273.15
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{temp_c} C is not a temperature")
    return value


def kt_over_c(capacitance, temp_c):
    """rms voltage of kT/C on one capacitor."""
    if not capacitance > 0:
        raise MeasureError(f"a capacitor of {capacitance} F has no kT/C")
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / capacitance)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def spectrum(frequency, density, what="spectrum"):
    """Checked copy of a noise density (V or A per root Hz) against frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < LEAST_POINTS:
        raise MeasureError(f"{what} needs {LEAST_POINTS} or more points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError(f"{what} holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what} has no rising positive frequencies")
    if np.any(density <= 0):
        raise MeasureError(f"{what} holds a density of zero or less, so some noise is missing")
    return frequency, density


def read_spectrum(path, name="onoise_spectrum"):
    columns = read_wrdata(path, scale="frequency")
    return spectrum(column(columns, "frequency"), column(columns, name), str(path))


def band(frequency, density, low, high):
    """Integral of density squared from low to high, log-log interpolated at the ends."""
    frequency, density = spectrum(frequency, density)
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the band {low:g} to {high:g} Hz lies outside the spectrum, "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = resample(frequency, density, grid) ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def resample(frequency, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


# ----------------------------------------------------------------------------
# Conversion weighting
# ----------------------------------------------------------------------------

def weighting(weights, frequency, clock=CLOCK):
    """|H(f)|^2 / sum(w^2) of a decimation filter on the cycle sequence, normalised to H(0) = 1.

    White noise a cycle of variance s^2 leaves s^2 sum(w^2) in the result,
    so this weighting turns a spectrum into the variance a cycle that
    leaves the same in the result.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1 or weights.size < 2 or np.any(weights < 0) or weights.sum() <= 0:
        raise MeasureError("decimation weights must be a sequence of non-negative numbers")
    weights = weights / weights.sum()
    phase = np.exp(-2j * np.pi * np.outer(np.asarray(frequency, dtype=float) / clock, np.arange(weights.size)))
    return np.abs(phase @ weights) ** 2 / np.sum(weights**2)


def double_sampling(frequency, clock=CLOCK):
    """|1 - exp(-j 2 pi f T/2)|^2, the transfer of a node's noise into the difference of its values half a period apart."""
    return 4 * np.sin(np.pi * np.asarray(frequency, dtype=float) / (2 * clock)) ** 2


def weighted_band(frequency, density, weights, clock=CLOCK, lowest=LOWEST, split=None, compensated=False):
    """Variance a cycle of a spectrum up to split, weighted by the decimation filter.

    compensated weights it also by double_sampling, for a node whose
    difference between the ends of both phases is what the integrator takes.
    """
    frequency, density = spectrum(frequency, density)
    split = clock / 2 if split is None else split
    if frequency[0] > lowest * (1 + 1e-9):
        raise MeasureError(f"the spectrum starts at {frequency[0]:g} Hz, above {lowest:g} Hz")
    if not lowest < split < frequency[-1]:
        raise MeasureError(f"the spectrum ends at {frequency[-1]:g} Hz, below {split:g} Hz")
    step = clock / np.asarray(weights).size / 16
    grid = np.unique(np.concatenate((np.geomspace(lowest, split, 400), np.arange(step, split, step), [split])))
    grid = grid[(grid >= lowest) & (grid <= split)]
    power = resample(frequency, density, grid) ** 2 * weighting(weights, grid, clock)
    if compensated:
        power = power * double_sampling(grid, clock)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def cycle_variance(frequency, density, weights, clock=CLOCK, lowest=LOWEST, split=None):
    """White noise a cycle that leaves the same variance in a conversion as this spectrum.

    Up to split (half the clock unless given) the spectrum is weighted by the
    decimation filter, whose zeros lie every clock / 512. Above it the
    spectrum folds onto the cycle sequence as white noise and counts in full.
    """
    split = clock / 2 if split is None else split
    weighted = weighted_band(frequency, density, weights, clock, lowest, split)
    return weighted + band(frequency, density, split, frequency[-1])


def kept_charge(frequency, summing, joined, both, ratio):
    """Spectrum of ratio * summing + joined from the spectra of summing, joined and their sum.

    The three are outputs of one network, so the cross term comes from the
    spectrum of the sum. The result is the charge over C_I1 that the
    summing node keeps when the reset loop opens, with ratio the capacitance
    directly on the node over C_I1 and joined the plates behind switches.
    """
    frequency, summing = spectrum(frequency, summing, "the summing-node spectrum")
    joined = spectrum(frequency, joined, "the joined-plate spectrum")[1]
    both = spectrum(frequency, both, "the spectrum of both")[1]
    if not ratio >= 0:
        raise MeasureError(f"a capacitance ratio of {ratio} on the summing node is negative")
    cross = 0.5 * (both**2 - summing**2 - joined**2)
    if np.any(np.abs(cross) > summing * joined * (1 + 1e-3)):
        raise MeasureError("the spectra of the summing node, the joined plates and their sum are not of one network")
    power = ratio**2 * summing**2 + joined**2 + 2 * ratio * cross
    if np.any(power <= 0):
        raise MeasureError("the kept charge has a spectrum of zero or less")
    return frequency, np.sqrt(power)


def white_floor(frequency, density):
    """Lowest density of a spectrum, the white floor of a device whose flicker noise falls below it."""
    return float(spectrum(frequency, density)[1].min())


# ----------------------------------------------------------------------------
# Device checks
# ----------------------------------------------------------------------------
# Each device is fed by a current source that is the input of its .noise
# run, so inoise is the device's own current noise, whatever the node
# capacitance does, and onoise over inoise at the lowest frequency is the
# small-signal resistance of the node.

def resistance(frequency, onoise, inoise):
    frequency, onoise = spectrum(frequency, onoise, "onoise")
    inoise = spectrum(frequency, inoise, "inoise")[1]
    return float(onoise[0] / inoise[0])


def resistor_ratio(frequency, onoise, inoise, temp_c):
    """Current noise of a resistor over 4kT/R; 1 for a resistor that makes thermal noise."""
    ohms = resistance(frequency, onoise, inoise)
    return white_floor(frequency, inoise) ** 2 * ohms / (4 * BOLTZMANN * kelvin(temp_c))


def channel_gamma(frequency, onoise, inoise, temp_c):
    """Channel noise of a diode-connected MOS over 4kT gm, with gm from the node resistance."""
    ohms = resistance(frequency, onoise, inoise)
    return white_floor(frequency, inoise) ** 2 * ohms / (4 * BOLTZMANN * kelvin(temp_c))


def shot_ratio(frequency, inoise, current):
    """Current noise of a diode-connected bipolar over 2qI; near 1 for shot noise."""
    if not current > 0:
        raise MeasureError(f"a bias current of {current} A makes no shot noise")
    return white_floor(frequency, inoise) ** 2 / (2 * CHARGE * current)


def within(name, value, low, high):
    if not (math.isfinite(value) and low <= value <= high):
        raise MeasureError(f"{name} is {value:.4g}, outside {low:g} to {high:g}")
    return value


# ----------------------------------------------------------------------------
# Noise a cycle of the first integrator
# ----------------------------------------------------------------------------
# Every figure is differential, in volts across C_I1, as the model adds it to
# the first integrator's state each cycle.

def int1_cycle(c_sampled, c_i1, c_other, front_end, summing_low, integrate_high, reset_high):
    """Variance a cycle of one decision, by source.

    The selected plate and the CMFB far node join the summing node late in
    reset, so the whole summing node (c_other, every capacitance on it in
    phase 2 but C_I1) takes the difference of its voltages at the ends of
    reset and of the integrate phase.

    front_end       variance a cycle of the emitter-node noise that reaches
                    the sampling capacitors, both samples of the cycle
    summing_low     summing-node variance a cycle below the split, weighted
                    by double_sampling
    integrate_high  variance across C_I1 above the split, end of phase 2
    reset_high      variance of the kept charge over C_I1 above the split,
                    end of phase 1
    """
    if min(c_sampled, c_i1, c_other) <= 0:
        raise MeasureError("capacitances must be positive")
    if c_other < c_sampled:
        raise MeasureError(f"the summing node holds {c_other:.4g} F in phase 2, less than its sampling "
                           f"capacitor ({c_sampled:.4g} F)")
    if min(front_end, summing_low, integrate_high, reset_high) < 0:
        raise MeasureError("a variance is negative")
    return {
        "front_end": (c_sampled / c_i1) ** 2 * front_end,
        "opamp_low": (c_other / c_i1) ** 2 * summing_low,
        "integrate_high": integrate_high,
        "reset_high": reset_high,
    }


def gain_ratio(frequency, across, summing, low=3e5, high=3e6):
    """Median of (across C_I1) over (summing node) in the loop's band, which is C_other / C_I1."""
    frequency, across = spectrum(frequency, across, "the spectrum across C_I1")
    summing = spectrum(frequency, summing, "the summing-node spectrum")[1]
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 3:
        raise MeasureError(f"the spectra hold fewer than three points from {low:g} to {high:g} Hz")
    return float(np.median(across[inside] / summing[inside]))


def decision_mix(mu, one, zero):
    """Variance a cycle over a conversion at density mu, from the variances of each decision."""
    if not 0 < mu < 1:
        raise MeasureError(f"a density of {mu} is outside the modulator's range")
    if one < 0 or zero < 0:
        raise MeasureError("a variance is negative")
    return mu * one + (1 - mu) * zero


def resolution(results, gain_c):
    """Standard deviation of the temperatures of several conversions, from their densities."""
    values = np.asarray(results, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("the resolution needs two or more finite conversion results")
    return float(np.std(values * gain_c, ddof=1))
