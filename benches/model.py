#!/usr/bin/env python3
# ============================================================================
# model.py    block simulations and parameters of the behavioural model
# ============================================================================

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from macrosigma import blocks, model, ngspice, noise  # noqa: E402
from macrosigma.waveforms import WaveformError  # noqa: E402


# Sine record of the SNDR, in periods after settling
SINE_PERIODS = 16384

# DC inputs of the residue sweep, in FS
DC_INPUTS = np.round(np.arange(-0.8, 0.8001, 0.05), 4)


def figure(name, value):
    if isinstance(value, tuple):
        for index, item in enumerate(value):
            print(f"{name}_{index} = {item:.6g}")
    else:
        print(f"{name} = {value:.6g}")


def main():
    folder = Path(ngspice.environment("SIGNOFF_DIR"))
    header = ngspice.environment("SIGNOFF_HEADER")
    netlist = ngspice.environment("SIGNOFF_NETLIST")
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    temp = float(ngspice.environment("SIGNOFF_TEMP"))
    vin_cm = float(os.environ.get("SIGNOFF_VIN_CM", "0.9"))

    # The recorded runs of the latches' memory add its sweeps to the flash run.
    memory = os.environ.get("MODEL_FLASH_MEMORY") == "1"
    parameters, extras, cpu = blocks.measure(header, netlist, folder, vdd, temp, vin_cm, memory)

    print("# model parameters from block simulations of the schematic netlists, SI units")
    for name, value in parameters.items():
        figure(name, value)

    print("# figures behind them")
    for name, value in extras.items():
        if name.startswith("state_brackets_"):
            ends = " ".join("open" if end is None else f"{end:+.4f}" for end in value)
            print(f"# {name}: after a 0 {ends.split()[0]} to {ends.split()[1]} V, "
                  f"after a 1 {ends.split()[2]} to {ends.split()[3]} V")
        else:
            figure(name, value)
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.2f}")
    print(f"block_cpu_s = {sum(cpu.values()):.2f}")

    # Model
    # A mismatch sample draws its noise with its own seed, the corners with 0.
    started = time.process_time()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    measured = model.LoopParameters(**parameters)
    errors = model.input_errors(measured, model.SETTLING_PERIODS + SINE_PERIODS, seed)
    for name, variant in model.flash_variants(measured).items():
        suffix = "" if name == "measured" else f"_{name}"
        error, worst_input = model.worst_dc_error(variant, DC_INPUTS, seed)
        sndr = model.sine_sndr_db(variant, seed, samples=SINE_PERIODS, errors=errors)
        print(f"sndr{suffix}_db = {sndr:.3f}")
        print(f"dc_error{suffix}_mv = {error * 1e3:.4f}")
        print(f"dc_error{suffix}_input = {worst_input:+.2f}")
    model_cpu = time.process_time() - started
    print(f"model_cpu_s = {model_cpu:.2f}")
    print(f"run_cpu_s = {sum(cpu.values()) + model_cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, blocks.BlockError, noise.WaveformError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
