"""SNDR of a modulator bitstream."""

import math

import numpy

from .decim import DecodeError

SIDE_BINS = 3  # the Hann window spreads a coherent tone over its bin and two either side
DC_BINS = 3


class SpectrumError(DecodeError):
    """A record that can't give an SNDR (too short, not a power of two, or no tone in the band)."""


def power_spectrum(samples):
    """One-sided power per bin of a Hann-windowed record, scaled so that a sine of amplitude A sums to
    A^2/2 over its bins."""
    values = numpy.asarray(samples, dtype=float)
    count = len(values)
    if count < 1024 or count & (count - 1):
        raise SpectrumError(f"a spectrum needs a power of two of at least 1024 samples, not {count}")
    if not numpy.all(numpy.isfinite(values)):
        raise SpectrumError("the record holds a value that is not finite")
    window = numpy.hanning(count + 1)[:count]
    spectrum = numpy.fft.rfft(values * window)
    return 2 * numpy.abs(spectrum) ** 2 / (numpy.sum(window) ** 2 * 1.5)


def sndr_db(samples, tone_bin, band_bins):
    """SNDR in dB: the tone's power (its bin +-SIDE_BINS) over the rest of bins DC_BINS..band_bins."""
    power = power_spectrum(samples)
    if not DC_BINS + SIDE_BINS <= tone_bin <= band_bins - SIDE_BINS or band_bins >= len(power):
        raise SpectrumError(f"tone bin {tone_bin} is not inside the band of {band_bins} bins")
    tone = slice(tone_bin - SIDE_BINS, tone_bin + SIDE_BINS + 1)
    signal = float(numpy.sum(power[tone]))
    rest = float(numpy.sum(power[DC_BINS:band_bins + 1]) - signal)
    if signal <= 0 or rest <= 0:
        raise SpectrumError("the band holds no tone or no noise")
    return 10 * math.log10(signal / rest)


def tone_amplitude(samples, tone_bin):
    """The tone's amplitude in the record's units, from its bins."""
    power = power_spectrum(samples)
    return math.sqrt(2 * float(numpy.sum(power[tone_bin - SIDE_BINS:tone_bin + SIDE_BINS + 1])))
