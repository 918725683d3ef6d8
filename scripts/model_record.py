#!/usr/bin/env python3
# ============================================================================
# model_record.py    recorded runs of the behavioural model
# ============================================================================
"""Writes the sections of doc/records/model.rst from model and modulator runs.

    model_record.py corners FOLDER...       model bench at the corners and samples
    model_record.py flash MODEL WHOLE       flash variants at the worst corner and seed
    model_record.py levels FOLDER [--corner tt]
                                            SNDR against input level, DC transfer

FOLDER, MODEL and WHOLE are output folders of `signoff sim` (its --out).
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import flash_offset  # noqa: E402
from macrosigma import model  # noqa: E402

RECORD = ROOT / "doc" / "records" / "model.rst"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
VARIANTS = ("measured", "ideal_thresholds", "ideal_offsets", "ideal_flash")
VARIANT_WORDS = {
    "measured":         "measured thresholds and offsets",
    "ideal_thresholds": "ideal thresholds (scale 1), measured offsets",
    "ideal_offsets":    "measured scale, offsets 0",
    "ideal_flash":      "ideal thresholds and offsets",
}
LEVELS_DBFS = sorted(list(range(-90, 1, 10)) + [-6, -3, -1])
TRANSFER = np.round(np.arange(-1.0, 1.0001, 0.02), 4)


class RecordError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def read_figures(log):
    """{name: value} of a bench's command.log, which must have ended without failing."""
    return read_figures_text(Path(log).read_text(errors="replace"), log)


def read_figures_text(text, source="the log"):
    if "bench failed" in text:
        raise RecordError(f"{source}: the bench failed")
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if not found:
        raise RecordError(f"{source}: no figures")
    return found


def parameters(figures):
    """LoopParameters from the figures that the model bench printed."""
    values = {}
    for item in model.fields(model.LoopParameters):
        if item.name in model.SIZES:
            names = [f"{item.name}_{index}" for index in range(model.SIZES[item.name])]
            if any(name not in figures for name in names):
                raise RecordError(f"the run printed no {item.name}")
            values[item.name] = tuple(figures[name] for name in names)
        else:
            if item.name not in figures:
                raise RecordError(f"the run printed no {item.name}")
            values[item.name] = figures[item.name]
    return model.LoopParameters(**values)


def points(folder, bench, failures=None):
    """{(corner, seed or 0, conditions): figures} of every run of a bench in a signoff sim folder.

    A failed run fails the reading, unless failures is a dict, which then
    takes its key and the bench's message.
    """
    found = {}
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/command.log"))
    if not logs:
        raise RecordError(f"{folder} holds no run of the {bench} bench")
    for log in logs:
        key = point_key(log.parent.name)
        try:
            found[key] = read_figures(log)
        except RecordError:
            if failures is None:
                raise
            message = re.search(r"bench failed: (.*)", log.read_text(errors="replace"))
            failures[key] = message[1].strip() if message else "no figures"
    return found


def point_key(name):
    """(corner, seed or 0, the rest) of a run folder's name, such as ss_cold_sample_3."""
    corner = next((corner for corner in sorted(CORNERS, key=len, reverse=True)
                   if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        raise RecordError(f"cannot read the point {name}")
    rest = name[len(corner):]
    seed = re.search(r"_sample_(\d+)", rest)
    if seed:
        rest = rest.replace(seed[0], "")
    return corner, int(seed[1]) if seed else 0, rest


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def corners_section(runs, failures, commit):
    rows = []
    for corner in sorted({corner for corner, _, _ in runs}):
        nominal = [figures for (name, seed, _), figures in runs.items() if name == corner and seed == 0]
        samples = {seed: figures for (name, seed, _), figures in runs.items() if name == corner and seed}
        worst = min(samples.items(), key=lambda item: item[1]["sndr_db"]) if samples else None
        cpu = [figures["run_cpu_s"] for (name, _, _), figures in runs.items() if name == corner]
        rows.append([
            corner,
            f"{nominal[0]['sndr_db']:.1f}" if nominal else "not run",
            f"{worst[1]['sndr_db']:.1f} (seed {worst[0]})" if worst else "not run",
            f"{statistics.median(item['sndr_db'] for item in samples.values()):.1f}" if samples else "",
            f"{len(samples)}" + (f" (+{sum(1 for key in failures if key[0] == corner)} failed)"
                                 if any(key[0] == corner for key in failures) else ""),
            f"{max(figures['dc_error_mv'] for (name, _, _), figures in runs.items() if name == corner):.2f}",
            f"{min(cpu):.0f} to {max(cpu):.0f}",
        ])
    text = f"""
The model bench ran through ``signoff sim`` at each corner without mismatch
and in the mismatch samples listed, on the schematic netlists of commit
{commit}. SNDR is the model's at -3 dBFS in the 125 kHz band, and the DC
error is the worst of its 256-code means against 33 DC inputs from -0.8 FS
to +0.8 FS. CPU is that of the block simulations and the model together.

{flash_offset.table(["Corner", "SNDR, no mismatch (dB)", "Worst sample (dB)", "Median (dB)", "Samples",
                     "Worst DC error (mV)", "CPU (s)"], rows)}
"""
    if failures:
        text += "\nThe runs below gave no figure, so the sndr row is not measured there.\n\n"
        text += flash_offset.table(["Run", "Bench message"],
                                   [[f"{corner}, sample {seed}" if seed else corner, message]
                                    for (corner, seed, _), message in sorted(failures.items())]) + "\n"
    return text


def flash_section(runs, whole, commit):
    samples = {key: figures for key, figures in runs.items() if key[1]}
    pool = samples or runs
    (corner, seed, _), figures = min(pool.items(), key=lambda item: item[1]["sndr_db"])
    rows = []
    for variant in VARIANTS:
        suffix = "" if variant == "measured" else f"_{variant}"
        rows.append([VARIANT_WORDS[variant], f"{figures[f'sndr{suffix}_db']:.2f}",
                     f"{figures[f'dc_error{suffix}_mv']:.2f} at {figures[f'dc_error{suffix}_input']:+.2f} FS"])
    gaps = []
    for (point, _, rest), found in sorted(whole.items()):
        if "model_gap_pct" not in found:
            continue
        gaps.append([f"{point}{rest.replace('_dc_input_', ', ').replace('_vin_cm_0.9', '')} FS"]
                    + [f"{found['model_gap' + ('' if variant == 'measured' else '_' + variant) + '_pct']:.3f}"
                       for variant in VARIANTS])
    if not gaps:
        raise RecordError("the whole runs printed no model_gap_pct")
    scale = figures["threshold_scale"]
    offsets = " ".join(f"{figures[f'latch_offsets_{index}'] * 1e3:+.0f}" for index in range(7))
    return f"""
The worst model SNDR of the runs above came at {corner}{f', seed {seed}' if seed else ''}, where the
block simulations put the threshold scale at {scale:.3f} and the latch offsets at
{offsets} mV in loop units (D0 to D6). The model was run there again with
the flash made ideal in part. The DC error is the worst 256-code mean
against the 33 DC inputs of the model bench.

{flash_offset.table(["Flash in the model", "SNDR (dB)", "Worst DC error (mV)"], rows)}

The gap between the model's 256-code mean and the transistors' in whole
runs (schematic, commit {commit}) reads as follows, in % FS, for the same
four flashes. The whole runs are those of the modulator bench at the corner
points, and the model takes the reference difference at the pins of each.

{flash_offset.table(["Point", "Measured", "Ideal thresholds", "Ideal offsets", "Ideal flash"], gaps)}
"""


def levels_section(parameters_tt, corner, commit):
    rows = []
    for dbfs in LEVELS_DBFS:
        rows.append([f"{dbfs}", f"{model.sine_sndr_db(parameters_tt, 0, dbfs=dbfs):.1f}"])
    sndr = [float(row[1]) for row in rows]
    peak = max(range(len(sndr)), key=lambda index: sndr[index])
    crossing = next((index for index in range(1, len(sndr)) if sndr[index - 1] <= 0 < sndr[index]), None)
    if crossing is None:
        raise RecordError("the SNDR does not cross 0 dB inside the levels run")
    low, high = LEVELS_DBFS[crossing - 1], LEVELS_DBFS[crossing]
    zero = low + (high - low) * (0 - sndr[crossing - 1]) / (sndr[crossing] - sndr[crossing - 1])
    errors = [model.dc_mean(parameters_tt, value, 0) - value for value in TRANSFER]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    inside = [abs(error) for value, error in zip(TRANSFER, errors) if abs(value) <= 0.8]
    return f"""
The model ran with the parameters that its block simulations gave at
{corner} without mismatch (schematic netlists of commit {commit}), on a coherent
sine near 20 kHz over 16,384 periods with a Hann window. The table gives
the SNDR in the 125 kHz band against the input level.

{flash_offset.table(["Input (dBFS)", "SNDR (dB)"], rows)}

Peak SNDR is {sndr[peak]:.1f} dB at {LEVELS_DBFS[peak]} dBFS. The SNDR reaches 0 dB at about
{zero:.0f} dBFS, interpolated between the two levels around it, so the dynamic
range is about {-zero:.0f} dB.

The DC transfer ran over {len(TRANSFER)} inputs from -1 FS to +1 FS, each the mean of
256 codes after 16 settling periods from reset. The mean lies within
{max(inside) * 1e3:.2f} mV of the input from -0.8 FS to +0.8 FS, and the worst
error over the whole range is {errors[worst] * 1e3:+.2f} mV at {TRANSFER[worst]:+.2f} FS.
"""


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--record", type=Path, default=RECORD)
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners")
    corners.add_argument("folder", type=Path, nargs="+")
    flash = commands.add_parser("flash")
    flash.add_argument("model", type=Path, help="folder of the mismatch samples")
    flash.add_argument("whole", type=Path, nargs="+")
    levels = commands.add_parser("levels")
    levels.add_argument("folder", type=Path)
    levels.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    commit = flash_offset.revision()
    if arguments.command == "corners":
        runs, failures = {}, {}
        for folder in arguments.folder:
            runs.update(points(folder, "model", failures))
        flash_offset.replace_section(arguments.record, "2. Model bench at the corners",
                                     corners_section(runs, failures, commit))
    elif arguments.command == "flash":
        whole = {}
        for folder in arguments.whole:
            whole.update(points(folder, "modulator"))
        flash_offset.replace_section(arguments.record, "4. The flash in the loop",
                                     flash_section(points(arguments.model, "model", {}), whole, commit))
    else:
        runs = points(arguments.folder, "model")
        nominal = [figures for (corner, seed, _), figures in runs.items() if corner == arguments.corner and not seed]
        if not nominal:
            raise RecordError(f"{arguments.folder} holds no run at {arguments.corner} without mismatch")
        flash_offset.replace_section(arguments.record, "3. Input level and DC transfer",
                                     levels_section(parameters(nominal[0]), arguments.corner, commit))


if __name__ == "__main__":
    try:
        main()
    except (RecordError, flash_offset.RunError, ValueError, OSError) as error:
        print(f"model record failed: {error}", file=sys.stderr)
        sys.exit(1)
