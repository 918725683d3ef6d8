#!/usr/bin/env python3
# ============================================================================
# latch_record.py    latch timing of the flash in whole-modulator runs
# ============================================================================
"""Runs the whole modulator deck for a short window and records the latch timing.

    latch_record.py [--corners tt,ss_cold,ss_hot,ff_hot] [--inputs -0.5,0.5]
                    [--record FILE] [--jobs 2] [--reuse]

Models come from $PDK_ROOT. Runs go to build/latch-record/, two at a time.
"""

import argparse
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ProcessPoolExecutor
from itertools import repeat
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import flash_offset  # noqa: E402
from macrosigma import latch, ngspice, waveforms  # noqa: E402

DECK = ROOT / "benches" / "modulator_dc.sp"
WORK = ROOT / "build" / "latch-record"
RECORD = ROOT / "doc" / "records" / "flash.rst"
TITLE = "7. Latch timing"
IMAGE = ROOT / "build" / "rtl" / "dwa_cosim.vvp"
WAVES = "latch.txt"

SETTLE = 12
COUNTED = 6
INPUTS = (-0.5, 0.5)


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def build_deck(corner, dc_input):
    """The modulator deck at one corner, shortened, writing the latch nodes at every time point."""
    body = ngspice.deck_body(DECK, {"dc_input": repr(dc_input), "settle": str(SETTLE), "counted": str(COUNTED)})

    # The deck's own files are dropped. Its saves stay because its .meas
    # lines read those vectors.
    body, dropped = re.subn(r"(?m)^(?:linearize|wrdata) .*\n", "", body)
    saves = "\n".join(f"save {' '.join(latch.nodes()[start:start + 8])}" for start in range(0, len(latch.nodes()), 8))
    body, opened = re.subn(r"(?m)^\.control\n", lambda _: f".control\n{saves}\n", body)
    written = f"wrdata {WAVES} {' '.join(latch.nodes())}\nquit\n"
    body, closed = re.subn(r"(?m)^quit\n", lambda _: written, body)
    if (dropped, opened, closed) != (3, 1, 1) or "set xtrtol=3" not in body:
        raise RunError("the deck's control section no longer has the expected wrdata, linearize and quit lines")

    header = flash_offset.model_lines(corner) + flash_offset.corner_params(corner)
    return "\n".join(["latch_record: whole modulator, latch nodes at every time point", *header, body, ".end", ""])


def revision():
    """Short hash of HEAD, marked when the circuits or the measurement differ from it."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        return "unknown"
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "circuits", "benches", "macrosigma", "scripts"],
                             cwd=ROOT).returncode
    return done.stdout.strip() + (" with local changes" if changed else "")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_point(corner, dc_input, commit, reuse=False):
    """Runs one point (unless reused) and returns its measured window, CPU seconds and commit."""
    folder = WORK / f"{corner}_{dc_input:+.1f}"
    waves = folder / WAVES
    if not (reuse and waves.is_file() and (folder / "run.txt").is_file()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
                                           "set norefvalue\nset numdgt=10\n")
        link = folder / "dwa_cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(IMAGE)
        waves.unlink(missing_ok=True)
        (folder / "run.txt").unlink(missing_ok=True)
        _, cpu = ngspice.run(build_deck(corner, dc_input), folder, "latch_record")
        (folder / "run.txt").write_text(f"{cpu:.1f}\n{commit}\n")
    cpu, made = (folder / "run.txt").read_text().split("\n")[:2]
    vdd = flash_offset.CORNERS[corner][2]
    period = ngspice.deck_parameter(DECK, "period")
    return latch.measure(latch.read(waves), vdd, SETTLE * period), float(cpu), made


def attempt(corner, dc_input, commit, reuse):
    try:
        return run_point(corner, dc_input, commit, reuse)
    except (RunError, flash_offset.RunError, ngspice.SimulationError, waveforms.WaveformError, OSError) as error:
        return error


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def row(corner, dc_input, outcome):
    point = [corner, f"{dc_input:+.1f}"]
    if isinstance(outcome, Exception):
        return point + ["failed"] + [""] * 10
    summary, cpu, _ = outcome
    slowest = summary.slowest
    return point + [f"{slowest.decision_ps:.0f}", f"D{slowest.latch}", f"{slowest.margin_mv:+.1f}",
                    f"{summary.kick_diff_mv:.1f}", f"{summary.kick_cm_mv:.0f}", f"{summary.lead_ns:.2f}",
                    f"{summary.reset_ns:.2f}", f"{summary.hold_v:.3f}", str(summary.held_changes),
                    str(summary.undecided), f"{cpu:.0f}"]


def findings(outcomes):
    done = [outcome[0] for outcome in outcomes.values() if not isinstance(outcome, Exception)]
    if not done:
        return "No run could be measured."
    sentences = []
    undecided = sum(summary.undecided for summary in done)
    changes = sum(summary.held_changes for summary in done)
    if undecided or changes:
        sentences.append(f"{undecided} latch decisions were missing and {changes} periods had a D output "
                         "that changed while its latch held, where both must be 0.")
    else:
        sentences.append("Every latch decided in every period, and no D output changed while its latch held.")
    lead = min(summary.lead_ns for summary in done)
    reset = min(summary.reset_ns for summary in done)
    if lead > 0 and reset > 0:
        sentences.append(f"The last decision came at least {lead:.2f} ns before P1 fell and {reset:.2f} ns "
                         "before P2 rose.")
    else:
        sentences.append(f"The last decision came after P1 fell or P2 rose (to P1 {lead:.2f} ns, to P2 "
                         f"{reset:.2f} ns), so a latch decided on a released or reset sum.")
    return " ".join(sentences)


def section(outcomes, commits):
    periods = {len(outcome[0].periods) for outcome in outcomes.values() if not isinstance(outcome, Exception)}
    header = ["Corner", "Input (FS)", "Decision (ps)", "Latch", "Margin (mV)", "Kick diff (mV)", "Kick CM (mV)",
              "To P1 (ns)", "To P2 (ns)", "Hold (V)", "D changes", "Undecided", "CPU (s)"]
    rows = [row(corner, dc_input, outcome) for (corner, dc_input), outcome in outcomes.items()]
    made = ", ".join(sorted(commits)) or "none"
    prose = [
        f"``make latch-record`` wrote this section from whole-modulator runs of the schematic at commit {made}. "
        f"Each run is the modulator deck with {SETTLE} settling and {COUNTED} counted periods, every time point "
        "kept and the latch nodes saved. Every figure is the worst over the seven latches and the "
        f"{' or '.join(map(str, sorted(periods))) or 'no'} latch clock rises of the counted periods.",
        "A latch decides when abs(V(OA) - V(OB)) first exceeds VDD/2, and its decision time runs from the "
        "latch clock (CK in the flash) crossing VDD/2 upwards. The table names the slowest latch and its margin, "
        "the differential sum less its tap difference 0.1 ns before CK rises, positive when the decision "
        "follows the taps. Kicks are the largest change of the differential sum and of its common mode from "
        "0.1 ns before CK rises until the last latch has decided. To P1 and to P2 run from the last decision "
        "to P1 falling and to P2 rising through VDD/2. Hold is the smallest abs(V(OA) - V(OB)) of any latch "
        "from the top of its regeneration until CK falls through VDD/2. D changes counts the periods in which a "
        "D output crossed VDD/2 more than once, or ended on the other side of its latch's decision, before "
        "CK fell. Undecided counts latches that had not decided when CK fell.",
        "The table gives the figures of each corner and input.",
    ]
    text = [textwrap.fill(paragraph, 78) + "\n" for paragraph in prose]
    text += [flash_offset.table(header, rows), "", textwrap.fill(findings(outcomes), 78)]
    failed = [(point, outcome) for point, outcome in outcomes.items() if isinstance(outcome, Exception)]
    if failed:
        text += ["", "These runs failed and give no figures:", ""]
        text += [textwrap.fill(f"- {corner} at {dc_input:+.1f} FS: {error}", 78, subsequent_indent="  ")
                 for (corner, dc_input), error in failed]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corners", default=",".join(flash_offset.CORNERS))
    parser.add_argument("--inputs", default=",".join(f"{value:g}" for value in INPUTS))
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of earlier runs again")
    options = parser.parse_args(argv)

    corners = options.corners.split(",")
    unknown = [corner for corner in corners if corner not in flash_offset.CORNERS]
    if unknown:
        raise RunError(f"unknown corner {', '.join(unknown)}")
    if not IMAGE.is_file():
        raise RunError(f"{IMAGE.relative_to(ROOT)} is missing: run make rtl first")
    points = [(corner, float(value)) for corner in corners for value in options.inputs.split(",")]
    commit = revision()

    # Worker processes rather than threads, because the CPU time of a run is
    # read from its process's children.
    with ProcessPoolExecutor(max_workers=options.jobs) as pool:
        found = pool.map(attempt, *zip(*points), repeat(commit), repeat(options.reuse))
        outcomes = dict(zip(points, found))
    for (corner, dc_input), outcome in outcomes.items():
        if isinstance(outcome, Exception):
            print(f"{corner} {dc_input:+.1f}: failed: {outcome}", file=sys.stderr)
    commits = {outcome[2] for outcome in outcomes.values() if not isinstance(outcome, Exception)}
    text = section(outcomes, commits)
    flash_offset.replace_section(options.record, TITLE, text)
    print(text)
    return 1 if any(isinstance(outcome, Exception) for outcome in outcomes.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, flash_offset.RunError) as error:
        print(f"latch_record: {error}", file=sys.stderr)
        sys.exit(1)
