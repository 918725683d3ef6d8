# ============================================================================
# noise.py    three-term in-band noise estimate of the first integrator
# ============================================================================
# ngspice has no periodic noise analysis, so the in-band noise of the clocked
# circuit is an estimate from .noise of OTA1 and the kT/C of the sampling
# units, and is labelled as such wherever it is printed.

import math
import re
from pathlib import Path

import numpy as np

from .waveforms import WaveformError

BOLTZMANN = 1.380649e-23
BAND_LOW = 10.0
BAND_HIGH = 125e3
OSR = 64


def kit_parameter(text, name):
    """Value of a kit .param of the form {nominal+corner_factor*delta}, corner_factor = 1."""
    match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*\{{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.eE]+)\s*\}}", text)
    if not match:
        raise WaveformError(f"no parameter {name} of the expected form")
    return float(match[1]) + float(match[2])


def mim_unit_capacitance(parameter_text, width_um, length_um):
    """cap_mim_m3_1 capacitance from a corner's area and width-bias values."""
    area = kit_parameter(parameter_text, "sw_cap_mim_ca")
    bias_um = kit_parameter(parameter_text, "sw_cap_mim_dw") * 1e6
    return area * (width_um + bias_um) * (length_um + bias_um)


def ktc_variance(sampling_capacitance, temp_c, osr=OSR):
    """In-band kT/C of differential sampling and transfer, 4kT/(Cs OSR), in V^2."""
    return 4 * BOLTZMANN * (temp_c + 273.15) / (sampling_capacitance * osr)


def sampled_white_variance(density, beta, gm, load, osr=OSR):
    """White OTA density sampled at the end of P2, in band, in V^2.

    The P2 loop is one pole at beta gm / (2 pi load), whose noise bandwidth is
    beta gm / (4 load).
    """
    if min(density, beta, gm, load) <= 0:
        raise WaveformError("density, feedback factor, gm and load must be positive")
    return density * beta * gm / (4 * load) / osr


def band_variance(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a density over the signal band, in V^2."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.min() > low or frequency.max() < high:
        raise WaveformError(f"the density does not cover {low:g} Hz to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(np.log(grid), np.log(frequency), density)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def read_density(path):
    """(frequency, input-referred V^2/Hz) from wrdata of inoise_spectrum.

    The file is written with wr_singlescale and wr_vecnames, so its first line
    names frequency and inoise_spectrum, which ngspice gives in V/sqrt(Hz).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no .noise output")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "inoise_spectrum"]:
        raise WaveformError(f"{path}: the first line must name frequency and inoise_spectrum")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            frequency, spectrum = (float(field) for field in fields)
        except ValueError:
            raise WaveformError(f"{path}:{number}: expected two numbers") from None
        if not (math.isfinite(spectrum) and spectrum > 0 and frequency > 0):
            raise WaveformError(f"{path}:{number}: the density must be positive and finite")
        rows.append((frequency, spectrum))
    if len(rows) < 10:
        raise WaveformError(f"{path}: too few points of .noise output")
    frequency, spectrum = np.array(rows).T
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError(f"{path}: frequency does not increase")
    return frequency, spectrum ** 2


def estimate_uv(ktc, white, flicker):
    """Root sum of the three variances, in uVrms."""
    for name, value in (("kT/C", ktc), ("white", white), ("flicker", flicker)):
        if not (math.isfinite(value) and value >= 0):
            raise WaveformError(f"the {name} term is not a finite variance")
    return math.sqrt(ktc + white + flicker) * 1e6
