#!/usr/bin/env python3
# ============================================================================
# run_cost.py    solver cost of short whole-modulator runs
# ============================================================================
"""Runs the whole modulator deck for 36 periods and prints what each run cost.

    run_cost.py [--corners tt] [--inputs 0.5] [--label NAME] [--clockgen FILE] [--jobs 3] [--reuse]
    run_cost.py steps [--corners tt] [--inputs 0.5] [--label NAME] [--clockgen FILE]
    run_cost.py histogram FOLDER [--bin 0.5]
    run_cost.py timing FOLDER --vdd 1.8 [--settle 12]
    run_cost.py load [--corners tt]

Models come from $PDK_ROOT. Runs go to build/run-cost/LABEL/CORNER_INPUT/.
"""

import argparse
import ctypes
import ctypes.util
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from itertools import repeat
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import flash_offset  # noqa: E402
from macrosigma import ngspice, periods, waveforms  # noqa: E402

DECK = ROOT / "benches" / "modulator_dc.sp"
WORK = ROOT / "build" / "run-cost"
IMAGE = ROOT / "build" / "rtl" / "dwa_cosim.vvp"
ITERATIONS = "iterations.txt"
REJECTED = "rejected.txt"

SETTLE = 12
COUNTED = 24
# as signoff's own, whose ten digits keep the closest time points apart in wrdata
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


class RunError(Exception):
    pass


@dataclass
class Cost:
    cpu_s: float
    accepted: int
    rejected: int
    iterations: int
    decision_errors: list
    dwa_errors: int
    codes: list
    code_mean: float
    gap_12_ns: float
    gap_21_ns: float
    timing: dict
    commit: str


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def build_deck(corner, dc_input, clockgen=None):
    """The modulator deck at one corner, shortened.

    A clockgen file is included ahead of the deck, so that its subcircuit
    wins over the one that circuits/modulator.sp includes.
    """
    body = ngspice.deck_body(DECK, {"dc_input": repr(dc_input), "settle": str(SETTLE), "counted": str(COUNTED)})
    written = re.search(r"(?m)^wrdata analog\.txt (.*)$", body)
    if "set xtrtol=3" not in body or not written or not set(periods.PHASES) <= set(written[1].lower().split()):
        raise RunError("the deck's control section no longer sets xtrtol=3 or writes the phases to analog.txt")

    header = flash_offset.model_lines(corner) + flash_offset.corner_params(corner)
    if clockgen is not None:
        clockgen = Path(clockgen).resolve()
        if not re.search(r"(?im)^\.subckt\s+clockgen\s", clockgen.read_text()):
            raise RunError(f"{clockgen} defines no subcircuit clockgen")
        header.append(f".include {clockgen}")
    return "\n".join(["run_cost: whole modulator, short run", *header, body, ".end", ""])


def load_deck(corner):
    """The short deck with its control section cut to quit, which costs loading the models and the circuit."""
    deck = build_deck(corner, 0.0)
    deck, cut = re.subn(r"(?ms)^\.control\n.*?^\.endc\n", ".control\nquit\n.endc\n", deck)
    deck, measures = re.subn(r"(?m)^\.meas .*\n", "", deck)
    if cut != 1 or not measures:
        raise RunError("the deck's control section or measures were not found")
    return deck


def counters(log):
    """Accepted points, rejected points and Newton iterations that a run printed."""
    found = {}
    for name, pattern in (("accepted", r"^time_points = ([\d.e+]+)\s*$"),
                          ("rejected", r"^Rejected timepoints = (\d+)\s*$"),
                          ("iterations", r"^Transient iterations = (\d+)\s*$")):
        matches = re.findall(pattern, log, re.M)
        if len(matches) != 1:
            raise RunError(f"the log holds {len(matches)} lines of {name} where one was expected")
        found[name] = int(float(matches[0]))
    return found


def revision():
    """Short hash of HEAD, marked when the circuits or the deck differ from it."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        return "unknown"
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "circuits", "benches", "macrosigma"],
                             cwd=ROOT).returncode
    return done.stdout.strip() + ("+" if changed else "")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def jumps(codes, size=3):
    """(position, before, after) of every step of size codes or more."""
    return [(index, codes[index - 1], codes[index]) for index in range(1, len(codes))
            if codes[index] is not None and codes[index - 1] is not None
            and abs(codes[index] - codes[index - 1]) >= size]


def first_difference(codes, reference):
    """First position at which two code sequences differ, None if they agree."""
    if len(codes) != len(reference):
        raise RunError(f"code sequences of {len(codes)} and {len(reference)} periods cannot be compared")
    return next((index for index, (code, other) in enumerate(zip(codes, reference)) if code != other), None)


def histogram(time, period, start, width):
    """Accepted points in each bin of width along the period, summed from start on.

    Returns the bin starts within the period, the point counts and the
    smallest step that ended in each bin.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise RunError("the time points do not increase")
    if not 0 < width <= period:
        raise RunError(f"bin width {width} does not fit the period {period}")
    bins = int(round(period / width))
    if abs(bins * width - period) > 1e-6 * period:
        raise RunError(f"bin width {width} does not divide the period {period}")
    steps = np.diff(time)
    ends = time[1:]
    kept = ends > start
    if not np.any(kept):
        raise RunError("no time point lies after the start")
    slots = np.minimum(((ends[kept] % period) / width).astype(int), bins - 1)
    counts = np.bincount(slots, minlength=bins)
    smallest = np.full(bins, np.inf)
    np.minimum.at(smallest, slots, steps[kept])
    return np.arange(bins) * width, counts, smallest


def per_bin(times, period, start, width):
    """How many of the times after start fall in each bin of width along the period."""
    times = np.asarray(times, dtype=float)
    bins = int(round(period / width))
    kept = times[times > start]
    return np.bincount(np.minimum(((kept % period) / width).astype(int), bins - 1), minlength=bins)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
# ngspice's shared library calls the host for the value of an external
# source in every Newton iteration, and for its time-step control at every
# step that it rejects, so a run through it can say where both go. ngspice
# runs one circuit per process, so each point of this mode gets its own.

def steps_deck(corner, dc_input, clockgen=None):
    deck = build_deck(corner, dc_input, clockgen)
    deck, placed = re.subn(r"(?m)^xdut ", "vcount count 0 dc 0 external\nxdut ", deck)
    if placed != 1:
        raise RunError("the deck's modulator instance was not found")
    return deck


def record_steps(folder):
    """Runs folder/steps.sp through libngspice; returns the iteration and rejected-step times."""
    library = ctypes.util.find_library("ngspice")
    if library is None:
        raise RunError("libngspice is not installed")
    spice = ctypes.CDLL(library)
    text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
    running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
    source = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                              ctypes.c_int, ctypes.c_void_p)
    step = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                            ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
    iterations, rejected, lines = [], [], []

    def printed(line, ident, user):
        lines.append(line.decode(errors="replace"))
        return 0

    def ignored(*arguments):
        return 0

    def external(value, time, name, ident, user):
        value[0] = 0.0
        iterations.append(time)
        return 0

    # A rejected step comes back with the time of the last accepted point.
    def stepped(time, delta, old, redo, ident, where, user):
        if redo:
            rejected.append(time + old)
        return 0

    callbacks = [text(printed), text(ignored), leave(ignored), running(ignored), source(external), step(stepped)]
    here = os.getcwd()
    os.chdir(folder)
    try:
        spice.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, callbacks[3], None)
        spice.ngSpice_Init_Sync(callbacks[4], None, callbacks[5], None, None)
        spice.ngSpice_Command(b"source steps.sp")
    finally:
        os.chdir(here)
    log = "\n".join(lines) + "\n"
    (folder / "steps.log").write_text(log)

    # The library's step control cuts the last step to below zero once the
    # run has reached its stop time, and then reports a step too small
    # there. That end, and only that end, is not an error of the run.
    plain = re.sub(r"(?m)^std(?:out|err) ", "", log)
    stop = (SETTLE + COUNTED) * ngspice.deck_parameter(DECK, "period")
    ending = re.search(r"(?m)^.*Timestep too small; time = (\S+),.*\n(?:.*simulation\(s\) aborted\n)?", plain)
    if ending and abs(float(ending[1]) - stop) <= 1e-9 * stop:
        plain = plain.replace(ending[0], "")
    if fatal := ngspice.FATAL.search(ngspice.REVERSAL.sub("", plain)):
        raise RunError(f"ngspice: {fatal.group(0).strip()}; see {folder / 'steps.log'}")
    found = counters(plain)
    if found["rejected"] != len(rejected):
        raise RunError(f"{len(rejected)} rejected steps were seen where the run counted {found['rejected']}")
    return np.array(iterations), np.array(rejected)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    link = folder / "dwa_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE)


def run_point(corner, dc_input, label, commit, reuse=False, clockgen=None):
    folder = WORK / label / f"{corner}_{dc_input:+.1f}"
    log_file = folder / "run_cost.log"
    done = folder / "run.txt"
    if not (reuse and done.is_file() and log_file.is_file()):
        prepare(folder)
        done.unlink(missing_ok=True)
        _, cpu = ngspice.run(build_deck(corner, dc_input, clockgen), folder, "run_cost")
        done.write_text(f"{cpu:.1f}\n{commit}\n")
    cpu, made = done.read_text().split("\n")[:2]
    log = log_file.read_text(errors="replace")
    found = counters(log)

    vdd = flash_offset.corner_values(corner)[2]
    period = ngspice.deck_parameter(DECK, "period")
    analog = waveforms.read_wrdata(folder / "analog.txt")
    digital = waveforms.read_wrdata(folder / "digital.txt")
    run = periods.measure(analog, digital, vdd, period, SETTLE, COUNTED)
    if None in run.codes:
        mean = float("nan")
    else:
        mean = sum(run.codes) / len(run.codes)
    return Cost(float(cpu), found["accepted"], found["rejected"], found["iterations"],
                [run.decided[position] for position in run.wrong],
                run.dwa.errors, run.codes, mean, run.gap_12 * 1e9, run.gap_21 * 1e9,
                periods.phase_timing(analog, vdd, period, SETTLE * period), made)


def attempt(corner, dc_input, label, commit, reuse, clockgen):
    try:
        return run_point(corner, dc_input, label, commit, reuse, clockgen)
    except (RunError, flash_offset.RunError, ngspice.SimulationError, waveforms.WaveformError, OSError) as error:
        return error


def row(corner, dc_input, cost):
    point = [corner, f"{dc_input:+.1f}"]
    if isinstance(cost, Exception):
        return point + ["failed"] + [""] * 9
    codes = " ".join("x" if code is None else str(code) for code in cost.codes)
    return point + [f"{cost.cpu_s:.1f}", str(cost.accepted), str(cost.rejected),
                    str(cost.iterations), str(len(cost.decision_errors)), str(cost.dwa_errors),
                    f"{cost.gap_12_ns:.2f}", f"{cost.gap_21_ns:.2f}", f"{cost.code_mean:.4f}", codes]


def show_histogram(folder, width):
    """Accepted points a period in each bin, with rejected steps and iterations where a steps run left them."""
    folder = Path(folder)
    analog = waveforms.read_wrdata(folder / "analog.txt")
    period = ngspice.deck_parameter(DECK, "period")
    start = SETTLE * period
    starts, counts, smallest = histogram(analog["time"], period, start, width * 1e-9)
    columns = [("points", counts)]
    for name, file in (("rejected", REJECTED), ("iterations", ITERATIONS)):
        if (folder / "steps" / file).is_file():
            times = np.loadtxt(folder / "steps" / file, ndmin=1)
            columns.append((name, per_bin(times, period, start, width * 1e-9)))
    print(f"{'bin (ns)':>9}" + "".join(f"{name:>11}" for name, _ in columns) + f"{'min step (ps)':>15}")
    for index, begin in enumerate(starts):
        if not any(values[index] for _, values in columns):
            continue
        shown = f"{smallest[index] * 1e12:.1f}" if np.isfinite(smallest[index]) else ""
        print(f"{begin * 1e9:9.1f}" + "".join(f"{values[index] / COUNTED:11.1f}" for _, values in columns)
              + f"{shown:>15}")
    print(f"{'a period':>9}" + "".join(f"{values.sum() / COUNTED:11.1f}" for _, values in columns))


def show_timing(timing):
    for name, (least, greatest) in timing.items():
        print(f"    {name:<20} {least:8.3f} to {greatest:8.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["histogram"]:
        parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
        parser.add_argument("mode")
        parser.add_argument("folder", type=Path)
        parser.add_argument("--bin", type=float, default=0.5, help="bin width in ns")
        options = parser.parse_args(argv)
        show_histogram(options.folder, options.bin)
        return 0
    if argv[:1] == ["steps"]:
        parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
        parser.add_argument("mode")
        parser.add_argument("--corners", default="tt")
        parser.add_argument("--inputs", default="0.5")
        parser.add_argument("--label", default="present")
        parser.add_argument("--clockgen", type=Path)
        options = parser.parse_args(argv)
        points = [(corner, float(value)) for corner in options.corners.split(",") for value in options.inputs.split(",")]
        if len(points) != 1:
            raise RunError("a steps run takes one corner and one input")
        corner, dc_input = points[0]
        folder = WORK / options.label / f"{corner}_{dc_input:+.1f}" / "steps"
        prepare(folder)
        (folder / "steps.sp").write_text(steps_deck(corner, dc_input, options.clockgen))
        iterations, rejected = record_steps(folder)
        np.savetxt(folder / ITERATIONS, iterations, fmt="%.6e")
        np.savetxt(folder / REJECTED, rejected, fmt="%.9e")
        print(f"{corner} {dc_input:+.1f}: {len(iterations)} iterations and {len(rejected)} rejected steps "
              f"written to {folder.relative_to(ROOT)}")
        return 0
    if argv[:1] == ["timing"]:
        parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
        parser.add_argument("mode")
        parser.add_argument("folder", type=Path)
        parser.add_argument("--vdd", type=float, required=True)
        parser.add_argument("--settle", type=int, default=SETTLE, help="periods left out at the start")
        options = parser.parse_args(argv)
        period = ngspice.deck_parameter(DECK, "period")
        analog = waveforms.read_wrdata(options.folder / "analog.txt")
        show_timing(periods.phase_timing(analog, options.vdd, period, options.settle * period))
        return 0
    if argv[:1] == ["load"]:
        parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
        parser.add_argument("mode")
        parser.add_argument("--corners", default="tt")
        options = parser.parse_args(argv)
        for corner in options.corners.split(","):
            folder = WORK / "load" / corner
            prepare(folder)
            _, cpu = ngspice.run(load_deck(corner), folder, "load")
            print(f"{corner}: {cpu:.1f} CPU-s to load the kit and the circuit")
        return 0

    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--inputs", default="0.5")
    parser.add_argument("--label", default="present")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="measure the files of earlier runs again")
    parser.add_argument("--clockgen", type=Path, help="a clock generator netlist to run in place of the circuit's")
    options = parser.parse_args(argv)

    corners = options.corners.split(",")
    for corner in corners:
        flash_offset.corner_values(corner)
    if not IMAGE.is_file():
        raise RunError(f"{IMAGE.relative_to(ROOT)} is missing: run make rtl first")
    if not 1 <= options.jobs <= 3:
        raise RunError("at most three runs may share the machine")
    points = [(corner, float(value)) for corner in corners for value in options.inputs.split(",")]
    commit = revision()
    if options.clockgen is not None:
        commit += f" with {options.clockgen.name}"

    # Worker processes rather than threads, because the CPU time of a run is
    # read from its process's children.
    with ProcessPoolExecutor(max_workers=options.jobs) as pool:
        found = pool.map(attempt, *zip(*points), repeat(options.label), repeat(commit), repeat(options.reuse),
                         repeat(options.clockgen))
        outcomes = dict(zip(points, found))

    header = ["Corner", "Input", "cpu_s", "accepted", "rejected", "iterations", "decisions", "dwa",
              "gap_12", "gap_21", "code_mean", "codes"]
    print(flash_offset.table(header, [row(corner, dc_input, cost) for (corner, dc_input), cost in outcomes.items()]))
    for (corner, dc_input), cost in outcomes.items():
        if isinstance(cost, Exception):
            print(f"{corner} {dc_input:+.1f}: failed: {cost}", file=sys.stderr)
        else:
            steps = jumps(cost.codes)
            print(f"{corner} {dc_input:+.1f}: commit {cost.commit}, "
                  f"{len(steps)} steps of three codes or more" + (f" {steps}" if steps else "")
                  + (f", decision errors in periods {cost.decision_errors}" if cost.decision_errors else ""))
            show_timing(cost.timing)
    return 1 if any(isinstance(cost, Exception) for cost in outcomes.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, flash_offset.RunError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        sys.exit(1)
