#!/usr/bin/env python3
# ============================================================================
# noise.py    in-band input-referred noise estimate
# ============================================================================
# The figure is an estimate from .noise of OTA1 and kT/C, because ngspice has
# no periodic noise analysis and its devices are silent in transient.

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from macrosigma import ngspice, noise  # noqa: E402

DECK = ngspice.ROOT / "benches" / "noise_ota1.sp"
UNIT_SIDE_UM = 8.5
SAMPLING_UNITS = 7


def main():
    folder = Path(ngspice.environment("SIGNOFF_DIR"))
    header = Path(ngspice.environment("SIGNOFF_HEADER"))
    netlist = ngspice.environment("SIGNOFF_NETLIST")
    temp = float(ngspice.environment("SIGNOFF_TEMP"))
    vin_cm = float(os.environ.get("SIGNOFF_VIN_CM", "0.9"))

    # Corner capacitance of one unit
    found = re.search(r"(?m)^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", header.read_text())
    if not found:
        raise noise.WaveformError(f"{header}: no capacitor parameter file of the kit")
    unit = noise.mim_unit_capacitance(Path(found[1]).read_text(), UNIT_SIDE_UM, UNIT_SIDE_UM)

    # Spectra
    body = ngspice.deck_body(DECK, {"vin_cm": repr(vin_cm)})
    text = "\n".join(["noise_ota1", f".include {header}", f".include {netlist}", body, ".end", ""])
    log, _ = ngspice.run(text, folder, "noise_ota1")
    values = ngspice.measures(log)
    frequency, density = noise.read_density(folder / "density.txt")
    gain_frequency, gain = noise.read_spectrum(folder / "gain.txt", "gain")
    if len(gain_frequency) != len(frequency) or max(abs(gain_frequency / frequency - 1)) > 1e-9:
        raise noise.WaveformError("the noise and AC sweeps differ in frequency")

    # Operating point
    for name, target in (("outcm_v", 0.9), ("incm_v", 0.5 + 0.9 - vin_cm)):
        if name not in values:
            raise ngspice.SimulationError(f"the run printed no {name}")
        if abs(values[name] - target) > 0.05:
            raise ngspice.SimulationError(f"{name} = {values[name]:.4f} V, more than 50 mV from {target:.3f} V")

    # Three terms
    ktc = noise.ktc_variance(SAMPLING_UNITS * unit, temp)
    sampled = noise.sampled_white_variance(frequency, density, gain)
    flicker = noise.band_variance(frequency, density)
    corner = noise.closed_loop_corner(frequency, gain)
    print("# in-band noise: an estimate from .noise of OTA1 and kT/C, not a noise simulation of the clocked circuit")
    print(f"inband_noise_uv = {noise.estimate_uv(ktc, sampled, flicker):.3f}")
    print(f"ktc_uv = {ktc ** 0.5 * 1e6:.3f}")
    print(f"ota_white_uv = {sampled ** 0.5 * 1e6:.3f}")
    print(f"ota_flicker_uv = {flicker ** 0.5 * 1e6:.3f}")
    print(f"unit_cap_ff = {unit * 1e15:.2f}")
    print(f"loop_beta = {1 / gain[0]:.4f}")
    print(f"loop_corner_mhz = {corner / 1e6:.2f}")
    print(f"outcm_v = {values['outcm_v']:.4f}")
    print(f"incm_v = {values['incm_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, noise.WaveformError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
