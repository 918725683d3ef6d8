# ============================================================================
# noise.py    three-term in-band noise estimate of the first integrator
# ============================================================================
# ngspice has no periodic noise analysis, so the in-band noise of the clocked
# circuit is an estimate from .noise of OTA1 and the kT/C of the sampling
# units, and is labelled as such wherever it is printed.

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .waveforms import WaveformError

DECK = ngspice.ROOT / "benches" / "noise_ota1.sp"
UNIT_SIDE_UM = 8.5
SAMPLING_UNITS = 7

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


def closed_loop_corner(frequency, gain):
    """Frequency at which the closed P2 loop's gain falls 3 dB below its low-frequency value."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if frequency.size != gain.size or frequency.size < 10 or np.any(gain <= 0):
        raise WaveformError("frequency and gain must be equal, long enough and positive")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if below.size == 0 or below[0] == 0:
        raise WaveformError("the closed-loop gain never falls 3 dB inside the sweep")
    index = below[0]
    # interpolate on log frequency
    f0, f1, g0, g1 = np.log(frequency[index - 1]), np.log(frequency[index]), gain[index - 1], gain[index]
    return float(np.exp(f0 + (level - g0) * (f1 - f0) / (g1 - g0)))


def sampled_white_variance(frequency, density, gain, osr=OSR):
    """OTA white noise sampled on Ci1 at the end of P2, in band, in V^2.

    The closed P2 loop is one pole at beta gm / (2 pi CLeff), whose noise
    bandwidth is beta gm / (4 CLeff), that is pi / 2 times its 3 dB corner.
    The white density is the floor of the input-referred density in the
    decade below that corner.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    corner = closed_loop_corner(frequency, gain)
    decade = (frequency >= corner / 10) & (frequency <= corner)
    if not np.any(decade) or np.any(density <= 0) or density.size != frequency.size:
        raise WaveformError("no positive density in the decade below the loop corner")
    return float(density[decade].min()) * math.pi / 2 * corner / osr


def band_variance(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a density over the signal band, in V^2."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.min() > low or frequency.max() < high:
        raise WaveformError(f"the density does not cover {low:g} Hz to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(np.log(grid), np.log(frequency), density)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def read_spectrum(path, name):
    """(frequency, values) from a wrdata file of one vector over frequency.

    The file is written with wr_singlescale and wr_vecnames, so its first line
    names frequency and the vector. Every value must be positive and finite.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such spectrum file")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != ["frequency", name.lower()]:
        raise WaveformError(f"{path}: the first line must name frequency and {name}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            frequency, value = (float(field) for field in fields)
        except ValueError:
            raise WaveformError(f"{path}:{number}: expected two numbers") from None
        if not (math.isfinite(value) and value > 0 and frequency > 0):
            raise WaveformError(f"{path}:{number}: {name} must be positive and finite")
        rows.append((frequency, value))
    if len(rows) < 10:
        raise WaveformError(f"{path}: too few points")
    frequency, values = np.array(rows).T
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError(f"{path}: frequency does not increase")
    return frequency, values


def read_density(path):
    """(frequency, V^2/Hz) from wrdata of inoise_spectrum, which is in V/sqrt(Hz)."""
    frequency, spectrum = read_spectrum(path, "inoise_spectrum")
    return frequency, spectrum ** 2


def estimate_uv(ktc, white, flicker):
    """Root sum of the three variances, in uVrms."""
    for name, value in (("kT/C", ktc), ("white", white), ("flicker", flicker)):
        if not (math.isfinite(value) and value >= 0):
            raise WaveformError(f"the {name} term is not a finite variance")
    return math.sqrt(ktc + white + flicker) * 1e6


@dataclass
class Terms:
    ktc: float            # in-band variances, V^2
    white: float
    flicker: float
    unit: float           # one DAC unit, F
    beta: float           # feedback factor of the P2 loop
    corner: float         # closed-loop corner, Hz
    outcm: float          # operating point, V
    incm: float
    cpu: float            # CPU seconds of the run


def ota1_terms(header, netlist, folder, temp, vin_cm):
    """Runs benches/noise_ota1.sp and returns the three in-band terms."""
    folder = Path(folder)
    found = re.search(r"(?m)^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", Path(header).read_text())
    if not found:
        raise WaveformError(f"{header}: no capacitor parameter file of the kit")
    unit = mim_unit_capacitance(Path(found[1]).read_text(), UNIT_SIDE_UM, UNIT_SIDE_UM)

    # Spectra
    body = ngspice.deck_body(DECK, {"vin_cm": repr(vin_cm)})
    text = "\n".join(["noise_ota1", f".include {header}", f".include {netlist}", body, ".end", ""])
    log, cpu = ngspice.run(text, folder, "noise_ota1")
    values = ngspice.measures(log)
    frequency, density = read_density(folder / "density.txt")
    gain_frequency, gain = read_spectrum(folder / "gain.txt", "gain")
    if len(gain_frequency) != len(frequency) or max(abs(gain_frequency / frequency - 1)) > 1e-9:
        raise WaveformError("the noise and AC sweeps differ in frequency")

    # Operating point
    for name, target in (("outcm_v", 0.9), ("incm_v", 0.5 + 0.9 - vin_cm)):
        if name not in values:
            raise ngspice.SimulationError(f"the run printed no {name}")
        if abs(values[name] - target) > 0.05:
            raise ngspice.SimulationError(f"{name} = {values[name]:.4f} V, more than 50 mV from {target:.3f} V")

    return Terms(ktc_variance(SAMPLING_UNITS * unit, temp), sampled_white_variance(frequency, density, gain),
                 band_variance(frequency, density), unit, 1 / gain[0], closed_loop_corner(frequency, gain),
                 values["outcm_v"], values["incm_v"], cpu)
