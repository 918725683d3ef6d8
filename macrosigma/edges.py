# ============================================================================
# edges.py    clock and input edges that the DWA logic received
# ============================================================================

import re
from dataclasses import dataclass

from .waveforms import WaveformError

TRACE = re.compile(r"^dwa_input (\S+) (\S+)\s*$")
WIDTH = 10  # clk, rst_n, thermo[0..6], p2


def read_trace(text):
    """(time in ns, input bits) of every 'dwa_input' line of a log."""
    changes = []
    for line in text.split("\n"):
        if not line.startswith("dwa_input"):
            continue
        found = TRACE.match(line)
        if not found or len(found[2]) != WIDTH or set(found[2]) - set("01xz"):
            raise WaveformError(f"garbled trace line {line.strip()!r}")
        try:
            time = float(found[1])
        except ValueError:
            raise WaveformError(f"garbled trace time in {line.strip()!r}") from None
        if changes and time < changes[-1][0]:
            raise WaveformError(f"trace time runs backward at {time} ns")
        changes.append((time, found[2]))
    if not changes:
        raise WaveformError("the log holds no trace of the logic's inputs")
    return changes


def clock_edges(changes):
    """Times at which clk rose to 1 as the logic saw it, from 0 or unknown."""
    edges, previous = [], "x"
    for time, bits in changes:
        if previous != "1" and bits[0] == "1":
            edges.append(time)
        previous = bits[0]
    return edges


def data_changes(changes):
    """Times at which any thermometer bit changed."""
    times = []
    for (_, before), (time, after) in zip(changes, changes[1:]):
        if before[2:9] != after[2:9]:
            times.append(time)
    return times


@dataclass
class EdgeReport:
    expected: int = 0
    missing: int = 0
    extra: int = 0
    worst_offset_ns: float = 0.0
    setup_ns: float = float("inf")
    hold_ns: float = float("inf")


def match(crossings, received, delay, window, changes=()):
    """Hold the received clock edges against the analog clock crossings.

    crossings are the LCLK rising crossings of the waveform in ns, received
    the clock edges that the logic saw, and delay the bridge delay. Each
    crossing expects exactly one edge within window of crossing + delay.
    Setup and hold are the smallest gaps between a received edge and the
    thermometer changes before and after it.
    """
    report = EdgeReport(expected=len(crossings))
    used = set()
    for crossing in crossings:
        near = [index for index, edge in enumerate(received) if abs(edge - crossing - delay) <= window]
        if not near:
            report.missing += 1
            continue
        report.extra += len(near) - 1
        used.update(near)
        offset = max(abs(received[index] - crossing - delay) for index in near)
        report.worst_offset_ns = max(report.worst_offset_ns, offset)
    report.extra += len(received) - len(used)
    for edge in received:
        before = [edge - time for time in changes if time <= edge]
        after = [time - edge for time in changes if time > edge]
        if before:
            report.setup_ns = min(report.setup_ns, min(before))
        if after:
            report.hold_ns = min(report.hold_ns, min(after))
    return report
