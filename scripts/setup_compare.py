#!/usr/bin/env python3
# ============================================================================
# setup_compare.py    modulator set-up against ngspice's own choice
# ============================================================================
"""Compares two sets of modulator runs and writes their record.

    setup_compare.py CANDIDATE REFERENCE [--record FILE]

Each folder is a signoff output folder of modulator runs, CANDIDATE with the
deck's own set-up (a sign-off run's folder will do) and REFERENCE with
MODULATOR_REFERENCE=1 (trtol 1 and no device bypass). Points that only one
folder holds are listed as missing.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "records" / "modulator_setup.rst"
FIGURES = ["cpu_s", "time_points", "rejected_points", "iterations", "decision_errors", "dwa_errors",
           "mean_error_pct"]
MEAN_LIMIT = 0.05


def figures(folder):
    """{run name: {figure: value}} of every modulator run in a signoff folder."""
    found = {}
    for log in sorted(folder.glob("spec/modulator/*/command.log")):
        printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text(errors="replace")))
        missing = [name for name in FIGURES if name not in printed]
        if missing:
            raise ValueError(f"{log.parent.name}: the run printed no {', '.join(missing)}")
        # A run named with the default input common mode is the same point.
        point = re.sub(r"_vin_cm_0\.9$", "", log.parent.name)
        found[point] = {name: float(printed[name]) for name in FIGURES}
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("candidate", type=Path)
    parser.add_argument("reference", type=Path)
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--commit", default="", help="commit of the runs, for the record")
    arguments = parser.parse_args()

    try:
        candidate, reference = figures(arguments.candidate), figures(arguments.reference)
    except ValueError as error:
        print(f"setup comparison failed: {error}", file=sys.stderr)
        return 1
    points = sorted(set(candidate) | set(reference))
    if not points:
        print("no modulator runs to compare", file=sys.stderr)
        return 1

    header = ["point", "set-up", *FIGURES, "mean gap"]
    rows, verdicts = [], []
    for point in points:
        if point not in candidate or point not in reference:
            verdicts.append(f"{point}: a run of one set-up is missing")
            continue
        gap = abs(candidate[point]["mean_error_pct"] - reference[point]["mean_error_pct"])
        for label, run in (("deck", candidate[point]), ("reference", reference[point])):
            rows.append([point, label, *(f"{run[name]:g}" for name in FIGURES),
                         f"{gap:.4f}" if label == "deck" else ""])
        if candidate[point]["decision_errors"] > 0 or gap > MEAN_LIMIT:
            verdicts.append(f"{point}: decision_errors {candidate[point]['decision_errors']:g}, "
                            f"mean gap {gap:.4f} % FS")

    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(values):
        return " ".join(str(value).ljust(width) for value, width in zip(values, widths)).rstrip()

    table = [rule, line(header), rule, *(line(row) for row in rows), rule]
    text = [
        f".. Written by scripts/setup_compare.py from the modulator runs under {arguments.candidate} and {arguments.reference}{f' (commit {arguments.commit})' if arguments.commit else ''}.",
        "",
        "Modulator set-up against ngspice's own choice",
        "=============================================",
        "",
        "Each point below was run twice as a whole schematic run: with the deck's",
        "own set-up (deck) and with ngspice's own choice for a circuit with XSPICE",
        "devices, trtol 1 and no device bypass (reference). The deck's set-up",
        "stands at a point where it makes no decision error and its mean lies",
        f"within {MEAN_LIMIT} % FS of the reference's, and nowhere that has no",
        "reference run. The mean gap is in % FS.",
        "",
        *table,
        "",
    ]
    if verdicts:
        text += ["The deck's set-up does not stand at these points:", ""]
        text += [f"- {verdict}" for verdict in verdicts] + [""]
    else:
        text += ["The deck's set-up stands at every point above.", ""]
    arguments.record.write_text("\n".join(text))
    print("\n".join(table))
    for verdict in verdicts:
        print(f"not standing: {verdict}")
    return 1 if verdicts else 0


if __name__ == "__main__":
    sys.exit(main())
