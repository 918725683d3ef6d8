# ============================================================================
# spectrum.py    SNDR of a coherent sine and its test input
# ============================================================================

import math

import numpy as np

from .dcmean import UNITS, level
from .noise import OSR
from .waveforms import WaveformError

SAMPLE_RATE = 16e6
MIN_SAMPLES = 1024
MIN_NOISE_BINS = 4

# Cosine terms of each periodic window, and the bins on either side of a
# coherent tone that its main lobe fills
WINDOWS = {
    "hann":            ((0.5, 0.5), 1),
    "blackman-harris": ((0.35875, 0.48829, 0.14128, 0.01168), 3),
}


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def checked_record(record):
    """Record as a float array, which must be one-dimensional and finite."""
    try:
        values = np.asarray(record)
    except ValueError:
        raise WaveformError("the record is ragged") from None
    if values.dtype.kind not in "iuf":
        raise WaveformError("the record holds a value that is not a number")
    values = values.astype(float)
    if values.ndim != 1:
        raise WaveformError("the record must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise WaveformError("the record holds a value that is not finite")
    return values


def checked_levels(codes):
    """Output levels of a code record, which may hold only whole codes of 0 to 7."""
    values = checked_record(codes)
    if np.any(values != np.round(values)) or np.any((values < 0) | (values > UNITS)):
        raise WaveformError("the record holds a code that is not a whole number of 0 to 7")
    return level(values)


def band_edge_bin(samples, osr=OSR):
    """Bin of the band edge, fs / (2 OSR), in a record of this many samples."""
    return samples // (2 * osr)


def window_weights(name, samples):
    """Periodic window of this many samples."""
    if name not in WINDOWS:
        raise WaveformError(f"no window named {name!r}")
    coefficients, _ = WINDOWS[name]
    phase = 2 * np.pi * np.arange(samples) / samples
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(coefficients))


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def sndr_db(record, signal_bin, band_bins, window="hann"):
    """SNDR of a coherent sine at signal_bin, in dB, over bins up to band_bins.

    The signal is the power in the window's main lobe around signal_bin. Noise
    and distortion are the power in every other bin from the first bin past
    the DC lobe up to and including band_bins. Both are sums of bin powers of
    the same windowed spectrum, so the window's noise bandwidth cancels.
    """
    values = checked_record(record)
    samples = values.size
    if samples < MIN_SAMPLES:
        raise WaveformError(f"{samples} samples, fewer than {MIN_SAMPLES}")
    if samples & (samples - 1):
        raise WaveformError(f"{samples} samples is not a power of two")
    if window not in WINDOWS:
        raise WaveformError(f"no window named {window!r}")
    _, lobe = WINDOWS[window]
    if int(band_bins) != band_bins or not 0 < band_bins < samples // 2:
        raise WaveformError(f"band edge bin {band_bins} lies outside the spectrum")
    if int(signal_bin) != signal_bin or not 2 * lobe < signal_bin <= band_bins - lobe:
        raise WaveformError(f"signal bin {signal_bin} and its lobe do not lie inside the band clear of DC")
    signal_bin, band_bins = int(signal_bin), int(band_bins)

    power = np.abs(np.fft.rfft(values * window_weights(window, samples))) ** 2
    signal_bins = np.arange(signal_bin - lobe, signal_bin + lobe + 1)
    noise_bins = np.setdiff1d(np.arange(lobe + 1, band_bins + 1), signal_bins)
    if noise_bins.size < MIN_NOISE_BINS:
        raise WaveformError(f"only {noise_bins.size} noise bins in the band")

    signal = float(power[signal_bins].sum())
    noise = float(power[noise_bins].sum())
    if signal <= 0 or noise <= 0:
        raise WaveformError("no signal or no noise in the band, so the record cannot be measured")
    return 10 * math.log10(signal / noise)


def lowest(figures):
    """(key, value) of the lowest figure in a mapping such as {seed: SNDR}.

    The first key in the mapping's order wins a tie.
    """
    if not figures:
        raise WaveformError("no figures to pick the lowest from")
    worst = None
    for key, value in figures.items():
        if value is None or not math.isfinite(value):
            raise WaveformError(f"the figure of {key} is not a finite number")
        if worst is None or value < worst[1]:
            worst = (key, value)
    return worst


# ----------------------------------------------------------------------------
# Test input
# ----------------------------------------------------------------------------

def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_bin(frequency, samples, sample_rate=SAMPLE_RATE):
    """Prime number of cycles in the record nearest to frequency, the lower one on a tie."""
    if not (math.isfinite(frequency) and 0 < frequency < sample_rate / 2):
        raise WaveformError(f"frequency {frequency} Hz lies outside the first Nyquist zone")
    target = frequency * samples / sample_rate
    below = math.floor(target)
    while below >= 2 and not is_prime(below):
        below -= 1
    above = math.ceil(target)
    while not is_prime(above):
        above += 1
    if below < 2 or target - below > above - target:
        return above
    return below


def sine_input(periods, signal_bin, samples, dbfs=-3.0, full_scale=1.0):
    """Sine of signal_bin cycles per samples periods, for this many periods.

    0 dBFS is a peak of full_scale. Every run of samples consecutive periods
    holds a whole number of cycles, so the record may start after any number
    of settling periods.
    """
    amplitude = full_scale * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(periods) / samples)
