"""Seeded per-clock noise sequences from the densities that .noise gives."""

import numpy as np


class NoiseError(Exception):
    pass


def white(rms, clocks, rng):
    return rng.normal(0.0, rms, clocks)


def shaped(frequencies, density, clocks, clock_rate, rng):
    """Sequence at clock_rate whose one-sided spectrum follows density (V/sqrt(Hz)) below clock_rate / 2.

    Each FFT bin takes a random phase and the amplitude that gives its bin the density's power, so the
    sequence's power in any band is the integral of density squared over that band. Below the first
    frequency the density is held at its first value.
    """
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("the density needs at least two rising frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("the density holds a negative or non-finite value")
    bins = np.fft.rfftfreq(clocks, 1.0 / clock_rate)
    power = np.interp(np.log(np.maximum(bins, frequencies[0])), np.log(frequencies), density**2)
    power[0] = 0.0
    width = clock_rate / clocks
    amplitude = np.sqrt(power * width / 2) * clocks
    if clocks % 2 == 0:
        amplitude[-1] *= np.sqrt(2)
    phases = rng.uniform(0, 2 * np.pi, len(bins))
    return np.fft.irfft(amplitude * np.exp(1j * phases), clocks)


def white_floor(frequencies, density, low, high):
    """Lowest density between low and high, the white floor above the flicker corner."""
    frequencies, density = np.asarray(frequencies), np.asarray(density)
    inside = (frequencies >= low) & (frequencies <= high)
    if not inside.any():
        raise NoiseError(f"no density between {low:g} and {high:g} Hz")
    return float(density[inside].min())


def noise_bandwidth(frequencies, transfer):
    """Integral of the power transfer normalised to its low-frequency value, hertz (trapezoids)."""
    frequencies, transfer = np.asarray(frequencies), np.asarray(transfer)
    power = (transfer / transfer[0]) ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequencies)))
