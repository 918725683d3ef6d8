# ============================================================================
# model.py    period-by-period behavioural model of the loop
# ============================================================================

import math
import numbers
from dataclasses import dataclass, fields, replace

import numpy as np

from . import spectrum
from .dcmean import UNITS, level, rotation, threshold
from .noise import BAND_HIGH, BAND_LOW
from .spectrum import SAMPLE_RATE

IDEAL_GAIN = 1e12
RESET_PERIODS = 2

# The DWA pointer leaves reset through a two-stage synchronizer, so it first
# steps at the clock edge that ends this many periods after RST_N rises.
SYNCHRONIZER_PERIODS = 2

SETTLING_PERIODS = 256
SINE_FREQUENCY = 20e3

# The whole-circuit bench counts the codes of these periods after reset.
DC_SETTLE = 16
DC_COUNTED = 256

# Checks of the parameters
SIZES = {"unit_ratio": UNITS, "latch_offsets": UNITS, "adder_gains": 3}
POSITIVE = ("vref", "unit_ratio", "ota1_gain", "slew1", "settle1", "cs2_ratio", "ota2_gain", "slew2",
            "settle2", "threshold_scale")
NOT_NEGATIVE = ("cp1_ratio", "tau1", "cp2_ratio", "tau2", "ktc_noise", "ota1_noise", "ota1_flicker")
MAY_BE_INFINITE = ("ota1_gain", "slew1", "ota2_gain", "slew2")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopParameters:
    vref: float
    unit_ratio: tuple
    cp1_ratio: float
    ota1_gain: float
    tau1: float
    slew1: float
    settle1: float
    ota1_offset: float
    injection: float
    cs2_ratio: float
    cp2_ratio: float
    ota2_gain: float
    tau2: float
    slew2: float
    settle2: float
    adder_gains: tuple
    threshold_scale: float
    latch_offsets: tuple
    ktc_noise: float
    ota1_noise: float
    ota1_flicker: float

    def __post_init__(self):
        for name, size in SIZES.items():
            if len(getattr(self, name)) != size:
                raise ValueError(f"{name} must hold {size} values")
        for item in fields(self):
            value = getattr(self, item.name)
            for number in value if item.name in SIZES else (value,):
                if not isinstance(number, numbers.Real) or math.isnan(number):
                    raise ValueError(f"{item.name} is not a number")
                if math.isinf(number) and item.name not in MAY_BE_INFINITE:
                    raise ValueError(f"{item.name} must be finite")
                if item.name in POSITIVE and number <= 0:
                    raise ValueError(f"{item.name} must be positive")
                if item.name in NOT_NEGATIVE and number < 0:
                    raise ValueError(f"{item.name} must be zero or more")

    @classmethod
    def ideal(cls):
        # Parasitics have no effect at this gain.
        return cls(
            vref            = 1.0,
            unit_ratio      = (1 / 14,) * UNITS,
            cp1_ratio       = 0.05,
            ota1_gain       = IDEAL_GAIN,
            tau1            = 0.0,
            slew1           = math.inf,
            settle1         = 26e-9,
            ota1_offset     = 0.0,
            injection       = 0.0,
            cs2_ratio       = 1.0,
            cp2_ratio       = 0.0,
            ota2_gain       = IDEAL_GAIN,
            tau2            = 0.0,
            slew2           = math.inf,
            settle2         = 26e-9,
            adder_gains     = (1.0, 4.0, 2.0),
            threshold_scale = 1.0,
            latch_offsets   = (0.0,) * UNITS,
            ktc_noise       = 0.0,
            ota1_noise      = 0.0,
            ota1_flicker    = 0.0,
        )


def seeded_latch_offsets(sigma, seed):
    """Seven latch offsets in loop units, normal with this sigma."""
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ValueError("sigma must be finite and zero or more")
    return tuple(float(offset) for offset in np.random.default_rng(seed).normal(0.0, sigma, UNITS))


# ----------------------------------------------------------------------------
# Flash
# ----------------------------------------------------------------------------

def thresholds(parameters):
    """Threshold i = threshold_scale (2i - 6)/7 vref + latch_offsets[i], in loop units."""
    return [threshold(latch, parameters.threshold_scale * parameters.vref) + offset
            for latch, offset in enumerate(parameters.latch_offsets)]


def quantize(loop_sum, thresholds):
    """Code: the number of latches whose threshold the sum exceeds."""
    return sum(1 for limit in thresholds if loop_sum > limit)


# ----------------------------------------------------------------------------
# DWA and DAC
# ----------------------------------------------------------------------------

def dwa_selection(code, pointer):
    """Unit i is selected when (i - pointer) mod 7 < code."""
    return rotation(code, pointer)


def fixed_selection(code, pointer):
    """Units 0 to code - 1, whatever the pointer."""
    return [1 if unit < code else 0 for unit in range(UNITS)]


def next_pointer(pointer, code):
    return (pointer + code) % UNITS


def dac_charge(selection, unit_ratio, vref):
    """sum_k unit_ratio[k] s_k vref, with s_k = +1 selected and -1 not."""
    return vref * sum(ratio if selected else -ratio for ratio, selected in zip(unit_ratio, selection))


# ----------------------------------------------------------------------------
# Integrators
# ----------------------------------------------------------------------------

def integrate(previous, charge, cs_ratio, cp_ratio, gain):
    """Settled output after P2, from charge conservation with the summing node at -Vo/A.

    Vo[n+1] (1 + (1 + Cs/Ci + Cp/Ci)/A) = Vo[n] (1 + (1 + Cp/Ci)/A) + charge,
    where charge is (Cs/Ci)(input - DAC).
    """
    return (previous * (1 + (1 + cp_ratio) / gain) + charge) / (1 + (1 + cs_ratio + cp_ratio) / gain)


def decay(time, tau):
    return math.exp(-time / tau) if tau > 0 else 0.0


def settle(previous, target, tau, slew, window):
    """Output at the end of a window of P2 that moves it from previous toward target.

    A step d within slew * tau settles linearly and keeps d exp(-window/tau).
    A larger one slews for t0 = |d|/slew - tau and keeps
    slew tau exp(-(window - t0)/tau), or moves only slew * window if t0 lasts
    the whole window.
    """
    step = target - previous
    if math.isinf(slew) or abs(step) <= slew * tau:
        return target - step * decay(window, tau)
    slewing = abs(step) / slew - tau
    if slewing >= window:
        return previous + math.copysign(slew * window, step)
    return target - math.copysign(slew * tau * decay(window - slewing, tau), step)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def flicker_noise(rms, count, rng, sample_rate=SAMPLE_RATE):
    """count samples of a 1/f process with this rms from BAND_LOW to BAND_HIGH.

    The process is drawn over a record long enough to hold BAND_LOW, so that
    the slow part of the band appears in a short record as drift, and starts
    at the first bin at or above BAND_LOW.
    """
    if rms == 0:
        return np.zeros(count)
    length = 1 << max(count - 1, math.ceil(sample_rate / BAND_LOW) - 1).bit_length()
    frequency = np.fft.rfftfreq(length, 1 / sample_rate)
    density = np.zeros(frequency.size)
    inside = (frequency >= BAND_LOW) & (frequency < sample_rate / 2)
    density[inside] = rms ** 2 / math.log(BAND_HIGH / BAND_LOW) / frequency[inside]

    # one-sided bin power 2 |X|^2 / L^2 = density * fs / L, with E|X|^2 = 2 deviation^2
    deviation = length / 2 * np.sqrt(density * sample_rate / length)
    coefficients = deviation * (rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size))
    return np.fft.irfft(coefficients, length)[:count]


def input_errors(parameters, count, seed):
    """Offset, injection and noise of each period, referred to the input.

    The white draws come first and the flicker draw last, so a change of the
    flicker level leaves the white draws of a seed as they were.
    """
    rng = np.random.default_rng(seed)
    ktc = parameters.ktc_noise * rng.standard_normal(count)
    white = parameters.ota1_noise * rng.standard_normal(count)
    flicker = flicker_noise(parameters.ota1_flicker, count, rng)
    return parameters.ota1_offset + parameters.injection + ktc + white + flicker


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

@dataclass
class Trace:
    codes: list
    sums: list
    vo1: list
    vo2: list
    pointers: list
    selections: list


def checked_inputs(inputs, seed, reset_periods):
    if not isinstance(seed, numbers.Integral):
        raise ValueError("the seed must be a whole number")
    if not isinstance(reset_periods, numbers.Integral) or reset_periods < 0:
        raise ValueError("reset_periods must be a whole number of zero or more")
    values = spectrum.checked_record(inputs)
    if values.size <= reset_periods:
        raise ValueError("no period after reset")
    return values


def run(parameters, inputs, seed, reset_periods=RESET_PERIODS, select=dwa_selection, errors=None):
    """Codes and states of every period, the reset periods included.

    In reset the integrators are held at zero and the flash gives code 0.
    Each later period n decides on V[n] = k_in Vin[n] + k_1 Vo1[n] + k_2 Vo2[n],
    selects units, and then integrates Vin[n] - DAC[n] into Vo1 and Vo1[n]
    into Vo2. errors, where given, are the input_errors of the same
    parameters and seed, drawn once for runs that share them.
    """
    inputs = checked_inputs(inputs, seed, reset_periods)
    count = inputs.size
    if errors is None:
        errors = input_errors(parameters, count, seed)
    elif len(errors) != count:
        raise ValueError("the input errors and the inputs differ in length")
    sampled = (inputs + np.asarray(errors, dtype=float)).tolist()
    inputs = inputs.tolist()

    p = parameters
    latch_thresholds = thresholds(p)
    k_in, k_1, k_2 = p.adder_gains
    cs1_ratio = sum(p.unit_ratio)
    stepping_from = reset_periods + SYNCHRONIZER_PERIODS
    vo1, vo2, pointer = 0.0, 0.0, 0

    trace = Trace([], [], [], [], [], [])
    for n in range(count):
        if n < reset_periods:
            trace.codes.append(0)
            trace.sums.append(0.0)
            trace.vo1.append(0.0)
            trace.vo2.append(0.0)
            trace.pointers.append(0)
            trace.selections.append([0] * UNITS)
            continue

        # decision and selection
        loop_sum = k_in * inputs[n] + k_1 * vo1 + k_2 * vo2
        code = quantize(loop_sum, latch_thresholds)
        selection = select(code, pointer)

        # P2
        charge1 = cs1_ratio * sampled[n] - dac_charge(selection, p.unit_ratio, p.vref)
        target1 = integrate(vo1, charge1, cs1_ratio, p.cp1_ratio, p.ota1_gain)
        target2 = integrate(vo2, p.cs2_ratio * vo1, p.cs2_ratio, p.cp2_ratio, p.ota2_gain)

        trace.codes.append(code)
        trace.sums.append(loop_sum)
        trace.vo1.append(vo1)
        trace.vo2.append(vo2)
        trace.pointers.append(pointer)
        trace.selections.append(selection)

        vo1 = settle(vo1, target1, p.tau1, p.slew1, p.settle1)
        vo2 = settle(vo2, target2, p.tau2, p.slew2, p.settle2)
        if n >= stepping_from:
            pointer = next_pointer(pointer, code)
    return trace


def simulate(parameters, inputs, seed, reset_periods=RESET_PERIODS, select=dwa_selection, errors=None):
    """Code of every period, 0 to 7, the reset periods included."""
    return run(parameters, inputs, seed, reset_periods, select, errors).codes


def sine_sndr_db(parameters, seed, dbfs=-3.0, samples=16384, frequency=SINE_FREQUENCY,
                 window="hann", select=dwa_selection, errors=None):
    """SNDR of the model for a coherent sine, over the band, after SETTLING_PERIODS."""
    signal_bin = spectrum.coherent_bin(frequency, samples, SAMPLE_RATE)
    inputs = spectrum.sine_input(SETTLING_PERIODS + samples, signal_bin, samples, dbfs, parameters.vref)
    codes = simulate(parameters, inputs, seed, select=select, errors=errors)[SETTLING_PERIODS:]
    return spectrum.sndr_db(spectrum.checked_levels(codes), signal_bin, spectrum.band_edge_bin(samples), window)


# ----------------------------------------------------------------------------
# DC input
# ----------------------------------------------------------------------------

def dc_mean(parameters, dc_input, seed, settle=DC_SETTLE, counted=DC_COUNTED, errors=None):
    """Mean output level of the counted periods at a DC input, from reset."""
    codes = simulate(parameters, [dc_input] * (settle + counted), seed, errors=errors)[settle:]
    return float(np.mean(level(np.array(codes))))


def worst_dc_error(parameters, inputs, seed):
    """(error, input) of the largest |mean level - input| over the DC inputs.

    Every input sees the same seeded noise, so the draws are made once.
    """
    errors = input_errors(parameters, DC_SETTLE + DC_COUNTED, seed)
    worst = None
    for dc_input in inputs:
        error = abs(dc_mean(parameters, dc_input, seed, errors=errors) - dc_input)
        if worst is None or error > worst[0]:
            worst = (error, dc_input)
    if worst is None:
        raise ValueError("no DC input to run")
    return worst


def flash_variants(parameters):
    """The measured flash, then ideal thresholds, ideal offsets and both.

    Ideal thresholds keep the latch offsets at a threshold scale of 1, and
    ideal offsets keep the scale with every offset at 0.
    """
    zero = (0.0,) * UNITS
    return {
        "measured":         parameters,
        "ideal_thresholds": replace(parameters, threshold_scale=1.0),
        "ideal_offsets":    replace(parameters, latch_offsets=zero),
        "ideal_flash":      replace(parameters, threshold_scale=1.0, latch_offsets=zero),
    }
