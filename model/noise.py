"""Output current noise at full scale from a .noise spectrum.

ngspice has no periodic noise analysis, so this is the noise of the DAC held at a static full-scale code:
an estimate that leaves out the switching and sampling of a clocked output.
"""
import numpy as np


class NoiseError(ValueError):
    pass


def read_spectrum(path):
    """Frequency and density (A/sqrt(Hz)) from wrdata's two columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"noise spectrum {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise NoiseError(f"noise spectrum {path}: {data.shape[0]} rows of {data.shape[1]} columns")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(frequency) > 0) and np.all(density > 0)):
        raise NoiseError(f"noise spectrum {path}: frequencies must rise and densities be positive")
    return frequency, density


def integrated(frequency, density):
    """RMS over the spectrum's band; each interval of the power spectrum taken as a power law."""
    power = density ** 2
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        exponent = np.log(p1 / p0) / np.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * np.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return float(np.sqrt(total))


def spot(frequency, density, at):
    """Density at one frequency, log-log interpolated."""
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at} Hz lies outside the spectrum")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))
