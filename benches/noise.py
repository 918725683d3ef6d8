#!/usr/bin/env python3
# ============================================================================
# noise.py    in-band input-referred noise estimate
# ============================================================================
# The figure is an estimate from .noise of OTA1 and kT/C, because ngspice has
# no periodic noise analysis and its devices are silent in transient.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from macrosigma import ngspice, noise  # noqa: E402


def main():
    folder = Path(ngspice.environment("SIGNOFF_DIR"))
    header = Path(ngspice.environment("SIGNOFF_HEADER"))
    netlist = ngspice.environment("SIGNOFF_NETLIST")
    temp = float(ngspice.environment("SIGNOFF_TEMP"))
    vin_cm = float(os.environ.get("SIGNOFF_VIN_CM", "0.9"))

    terms = noise.ota1_terms(header, netlist, folder, temp, vin_cm)
    print("# in-band noise: an estimate from .noise of OTA1 and kT/C, not a noise simulation of the clocked circuit")
    print(f"inband_noise_uv = {noise.estimate_uv(terms.ktc, terms.white, terms.flicker):.3f}")
    print(f"ktc_uv = {terms.ktc ** 0.5 * 1e6:.3f}")
    print(f"ota_white_uv = {terms.white ** 0.5 * 1e6:.3f}")
    print(f"ota_flicker_uv = {terms.flicker ** 0.5 * 1e6:.3f}")
    print(f"unit_cap_ff = {terms.unit * 1e15:.2f}")
    print(f"loop_beta = {terms.beta:.4f}")
    print(f"loop_corner_mhz = {terms.corner / 1e6:.2f}")
    print(f"outcm_v = {terms.outcm:.4f}")
    print(f"incm_v = {terms.incm:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, noise.WaveformError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
