"""Band-averaged noise density, and the check that a resistor makes 4kTR of noise."""

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# a resistor whose simulated noise falls outside this share of 4kTR makes no trustworthy noise
CHECK_RANGE = (0.8, 1.25)


class NoiseError(ValueError):
    pass


def band_average(frequencies, densities, low, high):
    """Mean power density in V^2/Hz over [low, high], from densities in V/sqrt(Hz),
    trapezoidal in linear frequency. The band must lie within the data."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.shape != densities.shape or frequencies.size < 2:
        raise NoiseError("frequencies and densities must be equal arrays of two points or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(densities))):
        raise NoiseError("the noise data hold NaN or infinity")
    if np.any(np.diff(frequencies) <= 0):
        raise NoiseError("the frequencies do not rise")
    if np.any(densities < 0):
        raise NoiseError("a noise density is negative")
    if not (high > low and frequencies[0] <= low * (1 + 1e-9) and frequencies[-1] >= high * (1 - 1e-9)):
        raise NoiseError(f"the band {low:g} Hz to {high:g} Hz is not covered by the data")
    grid = np.concatenate(([low], frequencies[(frequencies > low) & (frequencies < high)], [high]))
    power = np.interp(grid, frequencies, densities ** 2)
    return float(np.trapezoid(power, grid) / (high - low))


def thermal_ratio(output_density, input_density, temp_c):
    """Simulated noise of a resistor driven by a current source over 4kTR.

    The resistance is the output density (V/sqrt(Hz)) over the input-referred one (A/sqrt(Hz)),
    so the ratio is their product over 4kT.
    """
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if output_density.size == 0 or output_density.shape != input_density.shape:
        raise NoiseError("output and input densities must be equal, non-empty arrays")
    if not (np.all(np.isfinite(output_density)) and np.all(np.isfinite(input_density))):
        raise NoiseError("the noise data hold NaN or infinity")
    if temp_c <= -KELVIN:
        raise NoiseError(f"temperature {temp_c} C is below absolute zero")
    ratio = output_density * input_density / (4 * BOLTZMANN * (temp_c + KELVIN))
    return float(np.mean(ratio))


def check(ratio, limits=CHECK_RANGE):
    if not limits[0] <= ratio <= limits[1]:
        raise NoiseError(f"the resistor makes {ratio:.3g} of its 4kTR noise, outside "
                         f"{limits[0]} to {limits[1]}, so the kit's resistors are not noisy here")
    return ratio
