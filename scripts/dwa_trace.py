#!/usr/bin/env python3
# ============================================================================
# dwa_trace.py    logic input edges against the analog clock
# ============================================================================
"""Reads modulator runs made with the trace image and writes their record.

    dwa_trace.py FOLDER [FOLDER ...] [--record FILE]

Each FOLDER is a signoff output folder of runs made with the trace image, which
writes a 'dwa_input' line for every input change that the logic received into
dwa_trace.txt in the run folder.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from macrosigma import edges, ngspice, waveforms  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "records" / "dwa_trace.rst"
BRIDGE_DELAY_NS = 0.001  # the clock bridge to the logic (circuits/modulator.sp)
WINDOW_NS = 1.0


def run_figures(folder):
    log = (folder / "modulator_dc.log").read_text(errors="replace")
    header = (folder / "header.spice").read_text()
    found = re.search(r"(?m)^\.param vdd=(\S+)", header)
    if not found:
        raise waveforms.WaveformError(f"{folder}: no vdd in the header")
    vdd = float(found[1])

    trace = folder / "dwa_trace.txt"
    if not trace.is_file():
        raise waveforms.WaveformError(f"{folder}: no dwa_trace.txt, so the run did not use the trace image")
    changes = edges.read_trace(trace.read_text())
    wave = waveforms.read_wrdata(folder / "digital.txt")
    end = wave["time"][-1] * 1e9
    # Edges while RST_N holds the logic in reset move no register, so the
    # check starts at its release.
    release = waveforms.rising_edges(wave["time"], wave["rst_n"], vdd / 2)
    if not release:
        raise waveforms.WaveformError(f"{folder}: RST_N never rises")
    start = release[0] * 1e9
    crossings = [edge * 1e9 for edge in waveforms.rising_edges(wave["time"], wave["xdut.lclk"], vdd / 2)]
    crossings = [time for time in crossings if start < time and time + BRIDGE_DELAY_NS + WINDOW_NS < end]
    received = [time for time in edges.clock_edges(changes) if time > start + BRIDGE_DELAY_NS]
    report = edges.match(crossings, received, BRIDGE_DELAY_NS, WINDOW_NS, edges.data_changes(changes))

    bench = (folder / "command.log").read_text(errors="replace") if (folder / "command.log").is_file() else ""
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", bench))
    return {
        "run": folder.name,
        "edges": report.expected,
        "missing": report.missing,
        "extra": report.extra,
        "offset": report.worst_offset_ns,
        "setup": report.setup_ns,
        "hold": report.hold_ns,
        "reversals": ngspice.reversals(log),
        "dwa_errors": printed.get("dwa_errors", "none printed"),
        "decision_errors": printed.get("decision_errors", "none printed"),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", type=Path, nargs="+")
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--commit", default="", help="commit of the runs, for the record")
    arguments = parser.parse_args()

    runs = sorted(path.parent for folder in arguments.folders
                  for path in folder.glob("spec/modulator/*/command.log.cmd"))
    if not runs:
        print(f"no modulator runs under {' '.join(map(str, arguments.folders))}", file=sys.stderr)
        return 1
    rows, failed = [], []
    for folder in runs:
        try:
            rows.append(run_figures(folder))
        except (OSError, waveforms.WaveformError) as error:
            failed.append(f"{folder.name}: {error}")

    columns = ["run", "edges", "missing", "extra", "offset", "setup", "hold", "reversals",
               "dwa_errors", "decision_errors"]
    widths = [max(len(column), 8) for column in columns]
    widths[0] = max([len("run")] + [len(row["run"]) for row in rows]) if rows else 8

    def line(values):
        return " ".join(str(value).ljust(width) for value, width in zip(values, widths)).rstrip()

    rule = line(["=" * width for width in widths])
    table = [rule, line(columns), rule]
    for row in rows:
        table.append(line([row["run"], row["edges"], row["missing"], row["extra"], f"{row['offset']:.3f}",
                           f"{row['setup']:.2f}", f"{row['hold']:.2f}", row["reversals"],
                           row["dwa_errors"], row["decision_errors"]]))
    table.append(rule)

    text = [
        f".. Written by scripts/dwa_trace.py from the modulator runs under {', '.join(map(str, arguments.folders))}{f' (commit {arguments.commit})' if arguments.commit else ''}.",
        "",
        "Input edges of the DWA logic",
        "============================",
        "",
        "Each run below is a whole-modulator run (schematic) with the logic image",
        "that writes every input change it receives. After RST_N rises, every",
        "LCLK rising crossing of the waveform must reach the logic as exactly one",
        f"clock edge within {WINDOW_NS:g} ns of the crossing plus the {BRIDGE_DELAY_NS:g} ns bridge delay.",
        "Setup and hold are the smallest gaps, in ns, between a received clock",
        "edge and the thermometer changes before and after it. Offset is the",
        "largest distance of a received edge from its expected time, in ns.",
        "",
        *table,
        "",
    ]
    if failed:
        text += ["These runs could not be read and count as failed:", ""]
        text += [f"- {message}" for message in failed] + [""]
    arguments.record.write_text("\n".join(text))
    print("\n".join(table))
    for message in failed:
        print(f"failed: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
