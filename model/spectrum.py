"""SNDR of a bitstream with a coherent sine, from the lowest FFT bin to the band edge."""

import numpy as np

# a coherent sine under a hann window lies in its own bin and one on each side
SIGNAL_SPAN = 1


class SpectrumError(Exception):
    pass


def sndr_db(samples, signal_bin, band_bin):
    """Signal power over everything else in bins 1 to band_bin, under a hann window.

    The mean is taken out first, so the DC bin is empty and leaks into no other bin.
    """
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 16:
        raise SpectrumError("too few samples for a spectrum")
    if not 1 + SIGNAL_SPAN < signal_bin < band_bin - SIGNAL_SPAN or band_bin >= len(samples) // 2:
        raise SpectrumError(f"signal bin {signal_bin} is not inside the band of {band_bin} bins")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(samples)) / len(samples))
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    band = power[1 : band_bin + 1]
    signal_bins = np.arange(signal_bin - SIGNAL_SPAN, signal_bin + SIGNAL_SPAN + 1) - 1
    signal = band[signal_bins].sum()
    rest = band.sum() - signal
    if rest <= 0:
        raise SpectrumError("no noise in the band, so the SNDR has no finite value")
    return 10 * np.log10(signal / rest)


def coherent_bin(frequency, clocks, clock_rate):
    """Nearest odd bin to frequency, so that the sine repeats exactly within the record."""
    nearest = int(round(frequency * clocks / clock_rate))
    return nearest if nearest % 2 else nearest + 1
