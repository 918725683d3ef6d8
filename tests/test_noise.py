# ============================================================================
# test_noise.py    tests of the three-term noise estimate
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from macrosigma import noise
from macrosigma.waveforms import WaveformError

CASES = Path(__file__).parent / "cases"


def test_unit_capacitance_at_ff_hot():
    text = (CASES / "cap_low_excerpt.spice").read_text()
    capacitance = noise.mim_unit_capacitance(text, 8.5, 8.5)
    # 1.78 fF/um^2 on (8.5 + 0.055) um squared
    assert capacitance == pytest.approx(1.78e-15 * 8.555 ** 2, rel=1e-6)
    assert 129e-15 < capacitance < 131e-15


def test_unit_capacitance_rejects_other_forms():
    with pytest.raises(WaveformError):
        noise.mim_unit_capacitance(".param sw_cap_mim_ca = 2e-15\n", 8.5, 8.5)


def test_ktc_of_seven_units_at_85c():
    variance = noise.ktc_variance(7 * 130.3e-15, 85)
    assert math.sqrt(variance) * 1e6 == pytest.approx(18.4, abs=0.1)
    # half the capacitance gives twice the variance
    assert noise.ktc_variance(3.5 * 130.3e-15, 85) == pytest.approx(2 * variance)


def one_pole(tau, density=1e-16):
    frequency = np.logspace(0, 12, 4801)
    gain = 1.6 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)
    return frequency, np.full_like(frequency, density), gain


def test_flat_density_with_known_time_constant():
    # one pole of time constant tau: noise bandwidth 1 / (4 tau)
    frequency, density, gain = one_pole(1e-9)
    variance = noise.sampled_white_variance(frequency, density, gain)
    assert variance == pytest.approx(1e-16 / (4e-9) / 64, rel=2e-3)
    # twice the time constant halves it
    assert noise.sampled_white_variance(*one_pole(2e-9)) == pytest.approx(variance / 2, rel=2e-3)
    assert noise.closed_loop_corner(frequency, gain) == pytest.approx(1 / (2 * np.pi * 1e-9), rel=1e-3)


def test_white_floor_ignores_flicker_below_the_decade():
    frequency, density, gain = one_pole(1e-9)
    flicker = density + 1e-12 / frequency
    variance = noise.sampled_white_variance(frequency, flicker, gain)
    assert variance == pytest.approx(1e-16 / (4e-9) / 64, rel=0.02)


def test_white_term_needs_the_loop_corner_in_the_sweep():
    frequency, density, gain = one_pole(1e-9)
    cut = frequency <= 1e7
    with pytest.raises(WaveformError):
        noise.sampled_white_variance(frequency[cut], density[cut], gain[cut])


def test_white_term_rejects_bad_input():
    frequency, density, gain = one_pole(1e-9)
    gain[50] = 0
    with pytest.raises(WaveformError):
        noise.sampled_white_variance(frequency, density, gain)
    with pytest.raises(WaveformError):
        noise.sampled_white_variance(frequency, density[:-1], gain[:-1] * 0 + 1)


def test_band_integral_of_flat_and_flicker_densities():
    frequency = np.logspace(0, 8, 801)
    flat = np.full_like(frequency, 4e-16)
    assert noise.band_variance(frequency, flat) == pytest.approx(4e-16 * (125e3 - 10), rel=1e-6)
    # 1/f: K ln(high / low)
    flicker = 1e-12 / frequency
    assert noise.band_variance(frequency, flicker) == pytest.approx(1e-12 * math.log(125e3 / 10), rel=2e-3)


def test_band_integral_needs_the_whole_band():
    frequency = np.logspace(2, 8, 100)
    with pytest.raises(WaveformError):
        noise.band_variance(frequency, np.ones_like(frequency))


def write_spectrum(path, rows, header="frequency inoise_spectrum"):
    path.write_text(header + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    return path


def test_density_is_squared_from_spectrum(tmp_path):
    rows = [(10 ** (k / 4), 2e-8) for k in range(40)]
    frequency, density = noise.read_density(write_spectrum(tmp_path / "n.txt", rows))
    assert density == pytest.approx(np.full(40, 4e-16))
    assert frequency[0] == 1


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(WaveformError):
        noise.read_density(tmp_path / "absent.txt")


def test_garbled_noise_output_fails(tmp_path):
    rows = [(10 ** (k / 4), 2e-8) for k in range(40)]
    with pytest.raises(WaveformError):
        noise.read_density(write_spectrum(tmp_path / "n.txt", rows, header="frequency onoise_spectrum"))
    rows[5] = (rows[5][0], "nan")
    with pytest.raises(WaveformError):
        noise.read_density(write_spectrum(tmp_path / "m.txt", rows))
    path = tmp_path / "c.txt"
    path.write_text("frequency inoise_spectrum\n1 2e-8\n10 garbage\n")
    with pytest.raises(WaveformError):
        noise.read_density(path)


def test_estimate_is_root_sum_of_squares():
    assert noise.estimate_uv(9e-10, 16e-10, 0) == pytest.approx(50.0)
    with pytest.raises(WaveformError):
        noise.estimate_uv(float("nan"), 0, 0)
