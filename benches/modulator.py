#!/usr/bin/env python3
# ============================================================================
# modulator.py    whole-modulator run at a DC input
# ============================================================================

import os
import re
import sys
from time import process_time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from macrosigma import blocks, dcmean, model, ngspice, periods, waveforms  # noqa: E402

DECK = ngspice.ROOT / "benches" / "modulator_dc.sp"

# model_agreement holds the corner points at the middle input common mode
MODEL_VIN_CM = 0.9


def main():
    folder = Path(ngspice.environment("SIGNOFF_DIR"))
    header = ngspice.environment("SIGNOFF_HEADER")
    netlist = ngspice.environment("SIGNOFF_NETLIST")
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    dc_input = float(os.environ.get("SIGNOFF_DC_INPUT", "0"))
    vin_cm = float(os.environ.get("SIGNOFF_VIN_CM", "0.9"))
    vrefp = float(ngspice.environment("SIGNOFF_VREFP"))
    vrefn = float(ngspice.environment("SIGNOFF_VREFN"))

    period = ngspice.deck_parameter(DECK, "period")
    settle = int(ngspice.deck_parameter(DECK, "settle"))
    counted = int(ngspice.deck_parameter(DECK, "counted"))

    # Run folder
    # The diagnostic run of the logic's input edges swaps in its trace image.
    image = ngspice.ROOT / os.environ.get("DWA_IMAGE", "build/rtl/dwa_cosim.vvp")
    if not image.is_file():
        raise ngspice.SimulationError(f"{image.relative_to(ngspice.ROOT)} is missing: run make rtl first")
    link = folder / "dwa_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)

    # Netlist first, so that its cells win over the deck's own includes
    body = ngspice.deck_body(DECK,
                             {"dc_input": repr(dc_input), "vin_cm": repr(vin_cm)})

    # The recorded comparison with ngspice's own set-up for a circuit with
    # XSPICE devices reruns the deck with trtol 1 and no device bypass.
    if os.environ.get("MODULATOR_REFERENCE") == "1":
        body, tolerances = re.subn(r"(?m)^set xtrtol=\d+$", "set xtrtol=1", body)
        body, options = re.subn(r"(?m)^(\.options .*)\bbypass=1\b", r"\1bypass=0", body)
        if (tolerances, options) != (1, 1):
            raise ngspice.SimulationError("the deck's xtrtol and bypass lines were not found")
    text = "\n".join(["modulator_dc", f".include {header}", f".include {netlist}", body, ".end", ""])
    log, cpu = ngspice.run(text, folder, "modulator_dc")
    found = ngspice.measures(log)
    for name in ("idd_avg", "irefp_avg", "irefn_avg", "vrefp_pin", "vrefn_pin", "ladder_a", "time_points"):
        if name not in found:
            raise ngspice.SimulationError(f"the run printed no {name}; see {folder}/modulator_dc.log")

    # Period samples
    analog = waveforms.read_wrdata(folder / "analog.txt")
    digital = waveforms.read_wrdata(folder / "digital.txt")
    run = periods.measure(analog, digital, vdd, period, settle, counted)
    for message in run.dwa.messages:
        print(f"# dwa: {message}")
    for position in run.wrong[:10]:
        print(f"# decision: period {run.decided[position]}: code {run.counts[position]}"
              f" for a sum of {run.sums[position] * 1e3:.1f} mV")
    for latch, bounds in enumerate(run.ranges):
        if bounds is not None:
            ideal = dcmean.threshold(latch, dcmean.ADDER_GAIN)
            print(f"# threshold D{latch}: {bounds[0] * 1e3:.1f} mV to {bounds[1] * 1e3:.1f} mV"
                  f" (ideal {ideal * 1e3:.1f} mV), {bounds[2]} on the wrong side")
    # A loop that only toggles the middle latch (3 and 4 at 0 FS) shows no
    # outer threshold, so the figure is left out rather than read as 0.
    outer = any(bounds is not None for latch, bounds in enumerate(run.ranges) if latch != dcmean.UNITS // 2)
    if outer:
        threshold_error, threshold_latch = dcmean.threshold_error_pct(run.ranges)
    else:
        print("# threshold: no outer latch decided both ways, so threshold_error_pct is not printed")

    # Figures
    power = dcmean.supply_power_mw([(vdd, found["idd_avg"]), (vrefp, found["irefp_avg"]), (vrefn, found["irefn_avg"])])
    print(f"mean_error_pct = {dcmean.mean_error_pct(run.codes, dc_input):.4f}")
    print(f"code_mean = {sum(run.codes) / len(run.codes):.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"decision_errors = {len(run.wrong)}")
    if outer:
        print(f"threshold_error_pct = {threshold_error:.2f}")
        print(f"threshold_worst_latch = {threshold_latch}")
    print(f"nonoverlap_12_ns = {run.gap_12 * 1e9:.3f}")
    print(f"nonoverlap_21_ns = {run.gap_21 * 1e9:.3f}")
    print(f"drive_release_ns = {run.drive_release * 1e9:.3f}")
    print(f"drive_onset_ns = {run.drive_onset * 1e9:.3f}")
    print(f"dwa_errors = {run.dwa.errors}")
    print(f"dwa_unknowns = {run.dwa.unknowns}")
    print(f"dwa_use_spread = {run.dwa.use_spread}")
    print(f"ref_pins_v = {found['vrefp_pin'] - found['vrefn_pin']:.6f}")
    print(f"ref_drop_mv = {((vrefp - vrefn) - (found['vrefp_pin'] - found['vrefn_pin'])) * 1e3:.4f}")
    print(f"ladder_ua = {abs(found['ladder_a']) * 1e6:.3f}")
    print(f"cosim_reversals = {ngspice.reversals(log)}")
    # Model at the same point
    # It starts from the same reset, counts the same periods and takes the
    # reference difference at the pins of this run. No row asks for it in the
    # mismatch samples or at the other input common modes, so it runs only at
    # the corner points.
    if os.environ.get("SIGNOFF_SEED") or abs(vin_cm - MODEL_VIN_CM) > 1e-9:
        print("# model: not run here, because model_agreement holds only the corner points at 0.9 V input common mode")
    else:
        temp = float(ngspice.environment("SIGNOFF_TEMP"))
        parameters, _, block_cpu = blocks.measure(header, netlist, folder, vdd, temp, vin_cm)
        parameters["vref"] = found["vrefp_pin"] - found["vrefn_pin"]
        started = process_time()
        transistors = float(sum(dcmean.level(code) for code in run.codes) / len(run.codes))
        for name, variant in model.flash_variants(model.LoopParameters(**parameters)).items():
            suffix = "" if name == "measured" else f"_{name}"
            gap = abs(model.dc_mean(variant, dc_input, 0, settle, counted) - transistors) * 100
            print(f"model_gap{suffix}_pct = {gap:.4f}")
        print(f"model_block_cpu_s = {sum(block_cpu.values()):.1f}")
        print(f"model_cpu_s = {process_time() - started:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"time_points = {int(found['time_points'])}")
    for label, name in (("Rejected timepoints", "rejected_points"), ("Transient iterations", "iterations")):
        counted = re.search(rf"(?m)^{label} = (\d+)", log)
        if not counted:
            raise ngspice.SimulationError(f"the run printed no {label.lower()}; see {folder}/modulator_dc.log")
        print(f"{name} = {counted[1]}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveforms.WaveformError) as error:
        print(f"modulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
