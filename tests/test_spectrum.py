# ============================================================================
# test_spectrum.py    tests of the SNDR measurement and its test input
# ============================================================================

import math

import numpy as np
import pytest

from macrosigma import spectrum
from macrosigma.waveforms import WaveformError

SAMPLES = 16384
BAND = 128
SIGNAL_BIN = 19
AMPLITUDE = 10 ** (-3 / 20)
WINDOWS = ["hann", "blackman-harris"]


def tone(cycles, amplitude=AMPLITUDE, samples=SAMPLES, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def noise_bin_count(window, band=BAND):
    """Bins that the measurement counts as noise: past the DC lobe, up to the edge, off the tone."""
    lobe = spectrum.WINDOWS[window][1]
    return band - lobe - (2 * lobe + 1)


def expected_sndr_db(sigma, window, band=BAND, samples=SAMPLES):
    """SNDR of the tone against white noise of variance sigma^2 over the counted bins.

    Each one-sided bin holds 2 sigma^2 / N of the variance.
    """
    return 10 * math.log10((AMPLITUDE ** 2 / 2) / (sigma ** 2 * 2 * noise_bin_count(window, band) / samples))


# ----------------------------------------------------------------------------
# Known SNDR
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("window", WINDOWS)
def test_sine_in_white_noise_reads_its_known_sndr(window):
    # a band of 2048 bins keeps the spread of the noise estimate near 0.1 dB
    band = SAMPLES // 8
    sigma = 1e-3
    noise = sigma * np.random.default_rng(7).standard_normal(SAMPLES)
    measured = spectrum.sndr_db(tone(SIGNAL_BIN) + noise, SIGNAL_BIN, band, window)
    assert measured == pytest.approx(expected_sndr_db(sigma, window, band), abs=0.5)
    assert 58 < measured < 62


@pytest.mark.parametrize("window", WINDOWS)
def test_sine_in_white_noise_over_the_signal_band(window):
    # 65,536 samples put 512 bins in the 125 kHz band
    samples = 65536
    band = spectrum.band_edge_bin(samples)
    sigma = 3e-4
    noise = sigma * np.random.default_rng(11).standard_normal(samples)
    measured = spectrum.sndr_db(tone(37, samples=samples) + noise, 37, band, window)
    assert band == 512
    assert measured == pytest.approx(expected_sndr_db(sigma, window, band, samples), abs=0.5)


@pytest.mark.parametrize("window", WINDOWS)
def test_doubled_noise_reads_3_db_less(window):
    noise = 1e-3 * np.random.default_rng(3).standard_normal(SAMPLES)
    once = spectrum.sndr_db(tone(SIGNAL_BIN) + noise, SIGNAL_BIN, BAND, window)
    twice = spectrum.sndr_db(tone(SIGNAL_BIN) + math.sqrt(2) * noise, SIGNAL_BIN, BAND, window)
    assert once - twice == pytest.approx(10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("window", WINDOWS)
def test_harmonic_at_minus_60_dbc(window):
    record = tone(SIGNAL_BIN) + tone(3 * SIGNAL_BIN, AMPLITUDE * 1e-3, phase=1.1)
    assert spectrum.sndr_db(record, SIGNAL_BIN, BAND, window) == pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("window", WINDOWS)
def test_spur_counts_inside_the_band_edge_only(window):
    sigma = 2e-4
    noise = sigma * np.random.default_rng(5).standard_normal(SAMPLES)
    band = SAMPLES // 8
    lobe = spectrum.WINDOWS[window][1]
    inside = band - lobe
    outside = band + lobe + 1
    spur = AMPLITUDE * 1e-2
    clean = spectrum.sndr_db(tone(SIGNAL_BIN) + noise, SIGNAL_BIN, band, window)
    with_outside = spectrum.sndr_db(tone(SIGNAL_BIN) + noise + tone(outside, spur), SIGNAL_BIN, band, window)
    with_inside = spectrum.sndr_db(tone(SIGNAL_BIN) + noise + tone(inside, spur), SIGNAL_BIN, band, window)
    assert with_outside == pytest.approx(clean, abs=0.01)
    # the spur at -40 dBc dominates the noise at about -74 dBc
    assert with_inside == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("window", WINDOWS)
def test_dc_and_scale_do_not_change_the_figure(window):
    # codes are 3.5 + 3.5 x level, so a record of codes and one of levels read alike
    noise = 1e-3 * np.random.default_rng(9).standard_normal(SAMPLES)
    levels = tone(SIGNAL_BIN) + noise
    assert spectrum.sndr_db(3.5 + 3.5 * levels, SIGNAL_BIN, BAND, window) == pytest.approx(
        spectrum.sndr_db(levels, SIGNAL_BIN, BAND, window), abs=1e-6)


def test_levels_of_codes():
    assert list(spectrum.checked_levels([0, 3, 4, 7])) == pytest.approx([-1, -1 / 7, 1 / 7, 1])
    assert spectrum.checked_levels(np.array([5, 5])).mean() == pytest.approx(3 / 7)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_garbled_records_raise():
    record = tone(SIGNAL_BIN)
    with_nan = record.copy()
    with_nan[100] = np.nan
    cases = [
        (with_nan, SIGNAL_BIN, BAND),
        (list(record[:-1]) + [None], SIGNAL_BIN, BAND),
        (record[:-1], SIGNAL_BIN, BAND),
        (record[:512], 2, 4),
        (record.reshape(2, -1), SIGNAL_BIN, BAND),
        (record, 131, BAND),
        (record, BAND, BAND),
        (record, 2, BAND),
        (record, 19.5, BAND),
        (record, SIGNAL_BIN, SAMPLES // 2),
        (np.zeros(SAMPLES), SIGNAL_BIN, BAND),
        (record, 5, 7),
    ]
    for values, signal_bin, band in cases:
        with pytest.raises(WaveformError):
            spectrum.sndr_db(values, signal_bin, band)
    with pytest.raises(WaveformError):
        spectrum.sndr_db(record, SIGNAL_BIN, BAND, "flat-top")


def test_garbled_codes_raise():
    for codes in ([3, 8, 4], [3, -1], [3, 2.5], [3, float("nan")], [3, None], ["3"]):
        with pytest.raises(WaveformError):
            spectrum.checked_levels(codes)


def test_band_edge_bin():
    assert spectrum.band_edge_bin(16384) == 128
    assert spectrum.band_edge_bin(65536) == 512
    assert spectrum.band_edge_bin(16384, osr=32) == 256


# ----------------------------------------------------------------------------
# Worst of several figures
# ----------------------------------------------------------------------------

def test_lowest_in_both_orders():
    assert spectrum.lowest({1: 80.0, 2: 75.0}) == (2, 75.0)
    assert spectrum.lowest({1: 75.0, 2: 80.0}) == (1, 75.0)
    assert spectrum.lowest({4: 91.0, 9: -3.0, 2: 12.0}) == (9, -3.0)
    assert spectrum.lowest({3: 75.0, 1: 75.0}) == (3, 75.0)


def test_lowest_of_nothing_or_nan_raises():
    with pytest.raises(WaveformError):
        spectrum.lowest({})
    with pytest.raises(WaveformError):
        spectrum.lowest({1: 80.0, 2: float("nan")})
    with pytest.raises(WaveformError):
        spectrum.lowest({1: None})


# ----------------------------------------------------------------------------
# Test input
# ----------------------------------------------------------------------------

def test_coherent_bin_is_the_nearest_prime():
    # 20 kHz is 20.48 cycles in 16,384 samples at 16 MHz
    assert spectrum.coherent_bin(20e3, 16384) == 19
    assert spectrum.coherent_bin(1e3, 65536) == 5
    assert spectrum.coherent_bin(100e3, 16384) == 103
    # 6 cycles lie as far from 5 as from 7
    assert spectrum.coherent_bin(6 * 16e6 / 16384, 16384) == 5
    assert spectrum.coherent_bin(1.0, 16384) == 2


def test_coherent_bin_rejects_frequencies_outside_nyquist():
    for frequency in (0.0, -1e3, 8e6, float("nan")):
        with pytest.raises(WaveformError):
            spectrum.coherent_bin(frequency, 16384)


def test_sine_input_level_and_coherence():
    samples = 4096
    record = spectrum.sine_input(samples + 300, 7, samples)
    assert record.size == samples + 300
    assert np.sqrt(np.mean(record[:samples] ** 2)) == pytest.approx(AMPLITUDE / math.sqrt(2), rel=1e-9)
    assert np.allclose(record[samples:], record[:300], atol=1e-12)
    assert np.max(spectrum.sine_input(samples, 7, samples, dbfs=0.0, full_scale=1.2)) == pytest.approx(1.2, rel=1e-3)
