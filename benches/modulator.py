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

from macrosigma import blocks, dcmean, model, ngspice, waveforms  # noqa: E402

DECK = ngspice.ROOT / "benches" / "modulator_dc.sp"
# model_agreement holds the corner points at the middle input common mode
MODEL_VIN_CM = 0.9

SAMPLE_AT = 55e-9  # late in P2, when the logic drives the DAC
IDLE_AT = 20e-9    # in P1, when no unit may be driven
BEFORE_STROBE = 0.1e-9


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

    # Sampled logic
    wave = waveforms.read_wrdata(folder / "digital.txt")
    time = wave["time"]
    instants = [index * period + SAMPLE_AT for index in range(settle + counted)]

    def bits(prefix, count, at=instants):
        columns = [waveforms.logic_levels(waveforms.sample(time, wave[f"{prefix}{index}"], at), vdd)
                   for index in range(count)]
        return [list(row) for row in zip(*columns)]

    thermo, code = bits("xdut.d", 7), bits("code", 3)
    up, up_n, down, down_n = (bits(f"xdut.{name}", 7) for name in ("up", "upb", "dn", "dnb"))
    idle = [index * period + IDLE_AT for index in range(settle + counted)]
    drive = dcmean.drive_faults(zip(up, up_n, down, down_n), zip(bits("xdut.up", 7, idle), bits("xdut.dn", 7, idle)))
    release = waveforms.rising_edges(time, wave["rst_n"], vdd / 2)
    if not release:
        raise waveforms.WaveformError("RST_N never rises")
    edges = [edge for edge in waveforms.rising_edges(time, wave["xdut.lclk"], vdd / 2) if edge > release[0]]
    # The pointer's two-stage reset synchronizer lets it step from the third edge on.
    running = edges[2:]
    steps = [any(instant < edge <= instant + period for edge in running) for instant in instants]
    first = next(index for index, instant in enumerate(instants) if instant > release[0])
    report = dcmean.check_dwa(thermo, up, code, steps, first, drive)
    for message in report.messages:
        print(f"# dwa: {message}")

    # Decisions against the sum at the strobe
    analog = waveforms.read_wrdata(folder / "analog.txt")
    strobes = [edge for edge in waveforms.rising_edges(analog["time"], analog["xdut.strobe"], vdd / 2)
               if edge > release[0]]
    decided, sums = [], []
    for index, instant in enumerate(instants):
        inside = [edge for edge in strobes if instant - SAMPLE_AT <= edge < instant]
        if not inside:
            if decided:
                raise waveforms.WaveformError(f"period {index} has no strobe")
            continue
        total = waveforms.sample(analog["time"], analog["xdut.sump"] - analog["xdut.sumn"], [inside[-1] - BEFORE_STROBE])
        decided.append(index)
        sums.append(float(total[0]))
    counts = [None if None in word else sum(word) for word in (thermo[index] for index in decided)]
    wrong = dcmean.decision_errors(sums, counts)
    for period in wrong[:10]:
        print(f"# decision: period {decided[period]}: code {counts[period]} for a sum of {sums[period] * 1e3:.1f} mV")

    # Phase non-overlap at the circuit's own load, from reset release on
    gap_12 = waveforms.nonoverlap(analog["time"], analog["xdut.p1"], analog["xdut.p2"], vdd / 2, release[0])
    gap_21 = waveforms.nonoverlap(analog["time"], analog["xdut.p2"], analog["xdut.p1"], vdd / 2, release[0])

    # Thresholds as the loop sees them, over the counted periods
    counted_periods = [position for position, index in enumerate(decided) if index >= settle]
    words = [None if None in thermo[decided[position]] else thermo[decided[position]] for position in counted_periods]
    ranges = dcmean.latch_thresholds([sums[position] for position in counted_periods], words)
    for latch, bounds in enumerate(ranges):
        if bounds is not None:
            ideal = dcmean.threshold(latch, dcmean.ADDER_GAIN)
            print(f"# threshold D{latch}: {bounds[0] * 1e3:.1f} mV to {bounds[1] * 1e3:.1f} mV"
                  f" (ideal {ideal * 1e3:.1f} mV), {bounds[2]} on the wrong side")
    # A loop that only toggles the middle latch (3 and 4 at 0 FS) shows no
    # outer threshold, so the figure is left out rather than read as 0.
    outer = any(bounds is not None for latch, bounds in enumerate(ranges) if latch != dcmean.UNITS // 2)
    if outer:
        threshold_error, threshold_latch = dcmean.threshold_error_pct(ranges)
    else:
        print("# threshold: no outer latch decided both ways, so threshold_error_pct is not printed")

    # Figures
    codes = [None if None in word else sum(bit << index for index, bit in enumerate(word)) for word in code[settle:]]
    power = dcmean.supply_power_mw([(vdd, found["idd_avg"]), (vrefp, found["irefp_avg"]), (vrefn, found["irefn_avg"])])
    print(f"mean_error_pct = {dcmean.mean_error_pct(codes, dc_input):.4f}")
    print(f"code_mean = {sum(codes) / len(codes):.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"decision_errors = {len(wrong)}")
    if outer:
        print(f"threshold_error_pct = {threshold_error:.2f}")
        print(f"threshold_worst_latch = {threshold_latch}")
    print(f"nonoverlap_12_ns = {gap_12 * 1e9:.3f}")
    print(f"nonoverlap_21_ns = {gap_21 * 1e9:.3f}")
    print(f"dwa_errors = {report.errors}")
    print(f"dwa_unknowns = {report.unknowns}")
    print(f"dwa_use_spread = {report.use_spread}")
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
        transistors = float(sum(dcmean.level(code) for code in codes) / len(codes))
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
