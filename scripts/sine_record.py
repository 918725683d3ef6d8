#!/usr/bin/env python3
# ============================================================================
# sine_record.py    transistor-level sine run held against the model
# ============================================================================
"""Runs the whole modulator on a -3 dBFS sine and compares its SNDR with the model's.

    sine_record.py MODEL_FOLDER [--corner tt] [--periods 2048] [--record FILE]

MODEL_FOLDER is a `signoff sim` output folder of the model bench at the same
corner without mismatch, whose parameters the model takes. The run goes to
build/sine-record/ and costs about eight whole runs of the modulator bench.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import flash_offset  # noqa: E402
import model_record  # noqa: E402
from macrosigma import model, ngspice, spectrum, waveforms  # noqa: E402

DECK = ROOT / "benches" / "modulator_dc.sp"
IMAGE = ROOT / "build" / "rtl" / "dwa_cosim.vvp"
WORK = ROOT / "build" / "sine-record"
SECTION = "5. Model against a transistor-level sine"
FREQUENCY = 30e3
DBFS = -3.0
SETTLE = 16
SAMPLE_AT = 55e-9      # late in P2, as the modulator bench samples the codes
INPUT_AT = 33.6e-9     # the end of P1 at tt, where the units hold the input


def sine_deck(corner, periods, signal_bin):
    """The modulator deck with a differential sine on its input."""
    period = ngspice.deck_parameter(DECK, "period")
    frequency = signal_bin / (periods * period)
    amplitude = 10 ** (DBFS / 20)
    body = ngspice.deck_body(DECK, {"settle": str(SETTLE), "counted": str(periods)})
    body, swapped = re.subn(r"(?m)^vinp +inp_src +0 .*$",
                            f"vinp    inp_src  0  sin({{vin_cm}} {amplitude / 2} {frequency})", body)
    body, swapped_n = re.subn(r"(?m)^vinn +inn_src +0 .*$",
                              f"vinn    inn_src  0  sin({{vin_cm}} {-amplitude / 2} {frequency})", body)
    if (swapped, swapped_n) != (1, 1):
        raise model_record.RecordError("the deck's input sources were not found")
    header = flash_offset.model_lines(corner) + flash_offset.corner_params(corner)
    return "\n".join(["sine_record: whole modulator on a sine", *header, body, ".end", ""]), frequency, amplitude


def transistor_codes(folder, vdd, periods):
    wave = waveforms.read_wrdata(folder / "digital.txt")
    period = ngspice.deck_parameter(DECK, "period")
    instants = [(SETTLE + index) * period + SAMPLE_AT for index in range(periods)]
    codes = []
    for index in range(periods):
        bits = [waveforms.logic_levels(waveforms.sample(wave["time"], wave[f"code{bit}"], [instants[index]]), vdd)[0]
                for bit in range(3)]
        if None in bits:
            raise model_record.RecordError(f"code bit unknown in counted period {index}")
        codes.append(sum(bit << position for position, bit in enumerate(bits)))
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("model_folder", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--periods", type=int, default=2048)
    parser.add_argument("--record", type=Path, default=model_record.RECORD)
    arguments = parser.parse_args(argv)

    runs = model_record.points(arguments.model_folder, "model")
    nominal = [figures for (corner, seed, _), figures in runs.items() if corner == arguments.corner and not seed]
    if not nominal:
        raise model_record.RecordError(f"{arguments.model_folder} holds no model run at {arguments.corner}")
    parameters = model_record.parameters(nominal[0])

    # Transistors; the commit is read before the run, which takes hours
    commit = flash_offset.revision()
    signal_bin = spectrum.coherent_bin(FREQUENCY, arguments.periods)
    text, frequency, amplitude = sine_deck(arguments.corner, arguments.periods, signal_bin)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
                                     "set norefvalue\nset numdgt=10\n")
    link = WORK / "dwa_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE)
    log, cpu = ngspice.run(text, WORK, "sine_record")
    vdd = flash_offset.corner_values(arguments.corner)[2]
    codes = transistor_codes(WORK, vdd, arguments.periods)
    band = spectrum.band_edge_bin(arguments.periods)
    transistors = spectrum.sndr_db(spectrum.checked_levels(codes), signal_bin, band)

    # Model on the same input, sampled where the units hold it
    period = ngspice.deck_parameter(DECK, "period")
    times = np.arange(SETTLE + arguments.periods) * period + INPUT_AT
    inputs = amplitude * np.sin(2 * np.pi * frequency * times)
    modelled = model.simulate(parameters, inputs, 0)[SETTLE:]
    behaviour = spectrum.sndr_db(spectrum.checked_levels(modelled), signal_bin, band)
    same = sum(1 for left, right in zip(codes, modelled) if left == right)

    flash_offset.replace_section(arguments.record, SECTION, f"""
The whole modulator ran at {arguments.corner} as a plain ngspice run of the modulator
deck with its DC input replaced by a differential sine of {DBFS:.0f} dBFS at
{frequency / 1e3:.2f} kHz ({signal_bin} cycles in {arguments.periods} periods), on the schematic
netlists of commit {commit}, and took {cpu:.0f} CPU s. The model ran from the
same reset on the same input, sampled at the end of P1, with the parameters of
its block simulations at the same corner. Both SNDR figures use a Hann window
over the {arguments.periods} counted periods and the {band} bins of the 125 kHz band, so
the noise estimate rests on few bins.

{flash_offset.table(["Run", "SNDR (dB)"], [["transistors", f"{transistors:.1f}"], ["model", f"{behaviour:.1f}"]])}

The two code sequences agree in {same} of the {arguments.periods} counted periods.
""")


if __name__ == "__main__":
    try:
        main()
    except (model_record.RecordError, flash_offset.RunError, ngspice.SimulationError, waveforms.WaveformError,
            ValueError, OSError) as error:
        print(f"sine record failed: {error}", file=sys.stderr)
        sys.exit(1)
