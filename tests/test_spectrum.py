"""SNDR tests."""

import math

import numpy
import pytest

from tutsig import spectrum

COUNT = 16384
TONE = 37
BAND = 160


def record(amplitude, noise_rms, seed=3, harmonic=0.0):
    n = numpy.arange(COUNT)
    rng = numpy.random.default_rng(seed)
    phase = 2 * math.pi * TONE * n / COUNT
    return amplitude * numpy.sin(phase) + harmonic * numpy.sin(3 * phase) + rng.normal(0.0, noise_rms, COUNT)


def expected_db(amplitude, noise_rms, harmonic=0.0):
    # White noise spreads over COUNT/2 bins, and the band holds its share less the DC and tone bins
    share = (BAND + 1 - spectrum.DC_BINS - (2 * spectrum.SIDE_BINS + 1)) / (COUNT / 2)
    return 10 * math.log10((amplitude ** 2 / 2) / (noise_rms ** 2 * share + harmonic ** 2 / 2))


def test_known_signal_to_noise():
    found = spectrum.sndr_db(record(0.5, 1e-3), TONE, BAND)
    assert found == pytest.approx(expected_db(0.5, 1e-3), abs=0.5)


def test_halved_amplitude_is_six_db():
    full = spectrum.sndr_db(record(0.5, 1e-3), TONE, BAND)
    half = spectrum.sndr_db(record(0.25, 1e-3), TONE, BAND)
    assert full - half == pytest.approx(6.02, abs=0.5)


def test_distortion_counts_as_noise():
    clean = spectrum.sndr_db(record(0.5, 1e-4), TONE, BAND)
    distorted = spectrum.sndr_db(record(0.5, 1e-4, harmonic=5e-4), TONE, BAND)
    assert distorted == pytest.approx(expected_db(0.5, 1e-4, 5e-4), abs=0.5)
    assert clean - distorted > 10


def test_tone_amplitude():
    assert spectrum.tone_amplitude(record(0.3, 1e-4), TONE) == pytest.approx(0.3, rel=1e-3)


def test_bad_records_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record(0.5, 1e-3)[:1000], TONE, BAND)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record(0.5, 1e-3), BAND + 10, BAND)
    garbled = record(0.5, 1e-3)
    garbled[5] = float("nan")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(garbled, TONE, BAND)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(numpy.zeros(COUNT), TONE, BAND)
