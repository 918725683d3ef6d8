#!/usr/bin/env python3
# ============================================================================
# flash_offset.py    flash thresholds over corners and mismatch seeds
# ============================================================================
"""Runs benches/flash_check.sp in plain ngspice and records the results.

    flash_offset.py corners [--record FILE]
    flash_offset.py crossed [--record FILE]
    flash_offset.py mismatch --seeds 20 [--record FILE]

Models come from $PDK_ROOT. Runs go to build/flash_offset/, two at a time.
"""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "flash_check.sp"
WORK = ROOT / "build" / "flash_offset"
RECORD = ROOT / "doc" / "records" / "flash.rst"

# name: process, passives, vdd, temperature (as in the locked corners)
CORNERS = {
    "tt":      ("tt", "typ",  1.8,  27),
    "ss_cold": ("ss", "high", 1.7, -40),
    "ss_hot":  ("ss", "high", 1.7,  85),
    "ff_hot":  ("ff", "low",  1.9,  85),
}

# Crossed corners, copied from signoff/crossed.toml. Every one has equal
# resistor and capacitor corners, so one passives entry serves.
CROSSED = {
    "ss_cold_rc_low":  ("ss", "low",  1.7, -40),
    "ff_hot_1v7":      ("ff", "low",  1.7,  85),
    "ff_cold_rc_high": ("ff", "high", 1.9, -40),
    "sf_cold":         ("sf", "high", 1.7, -40),
    "fs_cold":         ("fs", "high", 1.7, -40),
}
REFERENCES = {"vrefp": 1.4, "vrefn": 0.4}

LATCHES = 7
LSB = 2 / 7
PERIODS = 256
RESIDUE_BUDGET_MV = 3.7
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def library_section(path, name):
    """Cards of one section of the kit's library, with calls written out."""
    text = path.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise RunError(f"section {name} not in {path}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def corner_values(corner):
    """Process, passives, vdd and temperature of a locked or crossed corner."""
    values = CORNERS.get(corner) or CROSSED.get(corner)
    if values is None:
        raise RunError(f"no corner named {corner}")
    return values


def model_lines(corner, seed=None):
    if "PDK_ROOT" not in os.environ:
        raise RunError("PDK_ROOT is not set")
    process, passives, vdd, temp = corner_values(corner)
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    section = process + ("_mm" if seed is not None else "")
    text = "\n".join(library_section(library, section))

    # The kit pairs its passive corners with typical devices only.
    if passives != "typ":
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    lines = text.split("\n")
    lines += [f".option seed={seed or 1}", f".temp {temp}"]
    return lines


def corner_params(corner):
    vdd = corner_values(corner)[2]
    return [f".param vdd={vdd}"] + [f".param {name}={value}" for name, value in REFERENCES.items()]


def build_deck(deck, corner, seed=None):
    """The deck with models after its title and the corner's parameters before .end."""
    lines = deck.read_text().split("\n")
    body = []
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)", line, re.I)
        if include and not os.path.isabs(include[1]):
            line = f".include {(deck.parent / include[1]).resolve()}"
        body.append(line)
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise RunError(f"{deck} has no .end")
    end = ends[-1]
    return "\n".join([lines[0]] + model_lines(corner, seed) + body[:end] + corner_params(corner) + body[end:]) + "\n"


def run_deck(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} in {folder.relative_to(ROOT)}")
    return result.stdout


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found[1]] = float(found[2])
    return figures


def missing_reason(figures, index):
    """Why the deck printed no threshold for one latch, from its measures."""
    if figures.get(f"start{index}", 0) > 0.9:
        return f"D{index} high from the first step"
    if f"up{index}" not in figures:
        return f"D{index} never rose"
    return f"D{index} fell back after rising"


def thresholds(figures):
    """The seven thresholds referred to V; a missing one fails the run."""
    missing = [index for index in range(LATCHES) if f"threshold_{index}" not in figures]
    if missing:
        reasons = ", ".join(missing_reason(figures, index) for index in missing)
        raise RunError(f"no threshold for latch {', '.join(map(str, missing))} ({reasons})")
    return [figures[f"threshold_{index}"] for index in range(LATCHES)]


def ideal_threshold(index):
    return (2 * index - 6) / 7


def offsets(levels):
    return [level - ideal_threshold(index) for index, level in enumerate(levels)]


def staircase(deck_text):
    """Lowest and highest V of the deck's staircase."""
    values = {}
    for name in ("ramp_start", "ramp_step", "ramp_count"):
        found = re.search(rf"\b{name}=([-+]?\d+\.?\d*)(m?)\b", deck_text)
        if not found:
            raise RunError(f"the deck sets no {name}")
        values[name] = float(found[1]) * (1e-3 if found[2] else 1)
    return values["ramp_start"], values["ramp_start"] + values["ramp_step"] * values["ramp_count"]


def threshold_faults(levels, span):
    """Thresholds outside the staircase or out of order, in words."""
    low, high = span
    faults = [f"D{index} at {level:+.4f} V lies outside the staircase"
              for index, level in enumerate(levels) if not low < level < high]
    faults += [f"D{index + 1} ({levels[index + 1]:+.4f} V) is not above D{index} ({levels[index]:+.4f} V)"
               for index in range(len(levels) - 1) if not levels[index + 1] > levels[index]]
    return faults


def scale(levels):
    """Smallest and largest threshold over its ideal value, D3 left out."""
    ratios = [level / ideal_threshold(index) for index, level in enumerate(levels) if index != 3]
    return min(ratios), max(ratios)


def worst_offset(levels):
    """Latch with the largest offset magnitude, and that offset in V."""
    values = offsets(levels)
    index, _ = worst([abs(value) for value in values])
    return index, values[index]


def sigmas(samples):
    """Sample sigma of each latch's offset over the seeds (one list per seed)."""
    if len(samples) < 2:
        raise RunError("a sigma needs two seeds or more")
    return [statistics.stdev(seed[index] for seed in samples) for index in range(LATCHES)]


def residue_mv(sigma_v):
    """Residue of a 256-code mean, 4 (LSB/2 + 3 sigma) / 256, sigma referred to V."""
    if not sigma_v >= 0:
        raise RunError(f"sigma {sigma_v} is not a number of zero or more")
    return 1e3 * 4 * (LSB / 2 + 3 * sigma_v) / PERIODS


def worst(values):
    """Index and value of the largest."""
    if not values:
        raise RunError("no values")
    index = max(range(len(values)), key=lambda position: values[position])
    return index, values[index]


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def replace_section(record, title, text):
    """Puts one section of the record in place, keeping the others."""
    underline = "-" * len(title)
    block = f"{title}\n{underline}\n\n{text.strip()}\n"
    if not record.exists():
        raise RunError(f"{record} does not exist")
    old = record.read_text()
    pattern = re.compile(rf"^{re.escape(title)}\n-+\n.*?(?=^\S[^\n]*\n-+\n|\Z)", re.S | re.M)
    if pattern.search(old):
        new = pattern.sub(lambda _: block + "\n", old, count=1)
    else:
        new = old.rstrip() + "\n\n" + block
    record.write_text(new.rstrip() + "\n")


def corners_section(results, target, span):
    rows, faults = [], []
    for corner, outcome in results.items():
        if isinstance(outcome, Exception):
            rows.append([corner, "failed", "", "", "", "", "", str(outcome)])
            continue
        figures, levels = outcome
        index, offset = worst_offset(levels)
        smallest, largest = scale(levels)
        rows.append([corner, f"{figures['g_measured']:.4f}", f"{figures['weight_v1']:.3f}",
                     f"{figures['weight_v2']:.3f}", f"{figures['ladder_ua']:.1f}",
                     f"D{index} {1e3 * offset:+.1f}", f"{smallest:.2f} to {largest:.2f}",
                     " ".join(f"{level:+.4f}" for level in levels)])
        faults += [f"{corner}: {fault}" for fault in threshold_faults(levels, span)]
    header = ["Corner", "g", "Vo1 weight", "Vo2 weight", "Ladder (uA)", "Worst offset (mV of V)",
              "Scale", "Thresholds D0 to D6 (V)"]
    text = (f"``make {target}`` wrote this section from schematic runs of commit {revision()}. "
            "The table gives the figures of benches/flash_check.sp at each corner, without mismatch. "
            "Thresholds are referred to the unscaled loop value V and found on a staircase of 8 mV a period, "
            "so each is known to 4 mV. The ideal thresholds are (2i - 6)/7 V. Scale is the smallest and "
            "largest threshold over its ideal value, D3 left out.\n\n" + table(header, rows))
    if faults:
        text += "\n\nThese thresholds fail the staircase check: " + "; ".join(faults) + "."
    return text, faults


def revision():
    """The short hash of the checked-out commit, or 'unknown' outside git."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "unknown"


def mismatch_section(samples, failures, gains):
    lines = []
    if len(samples) >= 2:
        sigma_v = sigmas(samples)
        gain = statistics.mean(gains)
        rows = [[f"D{index}", f"{1e3 * statistics.mean(seed[index] for seed in samples):+.1f}",
                 f"{1e3 * sigma:.1f}", f"{1e3 * sigma * gain:.2f}"] for index, sigma in enumerate(sigma_v)]
        index, largest = worst(sigma_v)
        residue = residue_mv(largest)
        verdict = "within" if residue <= RESIDUE_BUDGET_MV else "over"
        lines.append(f"``make flash-mismatch`` wrote this section from schematic runs of commit {revision()}. "
                     f"The thresholds of {len(samples)} seeds of the kit's mismatch models (tt_mm, 27 C, 1.8 V) "
                     f"give the sigmas below. The latch input is referred through the mean adder gain g = {gain:.4f}.")
        lines.append("")
        lines.append(table(["Latch", "Mean offset (mV of V)", "Sigma (mV of V)", "Sigma at latch input (mV)"], rows))
        lines.append("")
        lines.append(f"The largest sigma is that of D{index}, {1e3 * largest:.1f} mV of V. The residue line of a "
                     f"256-code mean, 4 (LSB/2 + 3 sigma) / 256, is then {residue:.2f} mV, {verdict} its "
                     f"{RESIDUE_BUDGET_MV} mV budget.")
    else:
        lines.append("Fewer than two seeds completed, so no sigma is given.")
    if failures:
        lines.append("")
        lines.append("These seeds failed and are left out of the sigmas: "
                     + ", ".join(f"seed {seed} ({reason})" for seed, reason in failures) + ".")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def one_run(corner, seed=None):
    name = f"{corner}_seed{seed}" if seed is not None else corner
    log = run_deck(build_deck(DECK, corner, seed), WORK / name)
    figures = parse_figures(log)
    for key in ("g_measured", "weight_v1", "weight_v2", "ladder_ua"):
        if key not in figures:
            raise RunError(f"{name} printed no {key}")
    return figures, thresholds(figures)


def attempt(corner, seed=None):
    try:
        return one_run(corner, seed)
    except RunError as error:
        return error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=["corners", "crossed", "mismatch"])
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        if options.mode in ("corners", "crossed"):
            names, title, target = {
                "corners": (CORNERS, "3. Corners", "flash-corners"),
                "crossed": (CROSSED, "8. Crossed corners", "flash-crossed"),
            }[options.mode]
            span = staircase(DECK.read_text())
            outcomes = dict(zip(names, pool.map(attempt, names)))
            for corner, outcome in outcomes.items():
                print(corner, "failed: " + str(outcome) if isinstance(outcome, Exception) else outcome[0])
            text, faults = corners_section(outcomes, target, span)
            for fault in faults:
                print(fault)
            replace_section(options.record, title, text)
            failed = [corner for corner, outcome in outcomes.items() if isinstance(outcome, Exception)] + faults
        else:
            seeds = list(range(1, options.seeds + 1))
            outcomes = list(pool.map(lambda seed: attempt("tt", seed), seeds))
            samples, gains, failed = [], [], []
            for seed, outcome in zip(seeds, outcomes):
                if isinstance(outcome, Exception):
                    failed.append((seed, str(outcome)))
                    print(f"seed {seed} failed: {outcome}")
                    continue
                figures, levels = outcome
                samples.append(offsets(levels))
                gains.append(figures["g_measured"])
                print(f"seed {seed}: g = {figures['g_measured']:.4f}, thresholds "
                      + " ".join(f"{level:+.4f}" for level in levels))
            replace_section(options.record, "4. Mismatch", mismatch_section(samples, failed, gains))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"flash_offset: {error}", file=sys.stderr)
        sys.exit(1)
