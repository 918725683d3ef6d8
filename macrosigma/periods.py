# ============================================================================
# periods.py    period samples of a whole-modulator run
# ============================================================================

from dataclasses import dataclass

import numpy as np

from . import dcmean, waveforms

SAMPLE_AT = 55e-9  # late in P2, when the logic drives the DAC
IDLE_AT = 20e-9    # in P1, when no unit may be driven
BEFORE_STROBE = 0.1e-9


@dataclass
class Periods:
    thermo: list
    sel: list
    code: list
    release: float
    dwa: dcmean.DwaReport
    decided: list
    sums: list
    counts: list
    wrong: list
    gap_12: float
    gap_21: float
    drive_release: float
    drive_onset: float
    codes: list
    ranges: list


def column(columns, name):
    if name not in columns:
        raise waveforms.WaveformError(f"the waveforms hold no {name}")
    return columns[name]


def measure(analog, digital, vdd, period, settle, counted):
    """Sample every period of a run and check its decisions and selections.

    analog and digital are the columns of the deck's analog.txt and
    digital.txt. Bits are sampled SAMPLE_AT into each period, the sum
    BEFORE_STROBE ahead of the period's strobe. codes holds the counted
    periods' output codes, None where a bit was unknown.
    """
    time = digital["time"]
    instants = [index * period + SAMPLE_AT for index in range(settle + counted)]
    idle = [index * period + IDLE_AT for index in range(settle + counted)]

    def bits(prefix, count, at=instants):
        columns = [waveforms.logic_levels(waveforms.sample(time, column(digital, f"{prefix}{index}"), at), vdd)
                   for index in range(count)]
        return [list(row) for row in zip(*columns)]

    # Selections and their drive
    # The selection is what the logic drives in P2, where up is 1 for a
    # selected unit.
    thermo, code = bits("xdut.d", 7), bits("code", 3)
    sel, up_n, down, down_n = (bits(f"xdut.{name}", 7) for name in ("up", "upb", "dn", "dnb"))
    drive = dcmean.drive_faults(zip(sel, up_n, down, down_n), zip(bits("xdut.up", 7, idle), bits("xdut.dn", 7, idle)))
    release = waveforms.rising_edges(time, digital["rst_n"], vdd / 2)
    if not release:
        raise waveforms.WaveformError("RST_N never rises")
    edges = [edge for edge in waveforms.rising_edges(time, digital["xdut.lclk"], vdd / 2) if edge > release[0]]
    # The pointer's two-stage reset synchronizer lets it step from the third edge on.
    running = edges[2:]
    steps = [any(instant < edge <= instant + period for edge in running) for instant in instants]
    first = next(index for index, instant in enumerate(instants) if instant > release[0])
    dwa = dcmean.check_dwa(thermo, sel, code, steps, first, drive)

    # Decisions against the sum at the strobe
    strobes = [edge for edge in waveforms.rising_edges(analog["time"], analog["xdut.strobe"], vdd / 2)
               if edge > release[0]]
    decided, sums = [], []
    for index, instant in enumerate(instants):
        inside = [edge for edge in strobes if instant - SAMPLE_AT <= edge < instant]
        if not inside:
            if decided:
                raise waveforms.WaveformError(f"period {index} has no strobe")
            continue
        total = waveforms.sample(analog["time"], analog["xdut.sump"] - analog["xdut.sumn"],
                                 [inside[-1] - BEFORE_STROBE])
        decided.append(index)
        sums.append(float(total[0]))
    if not decided:
        raise waveforms.WaveformError("no strobe after reset")
    counts = [None if None in word else sum(word) for word in (thermo[index] for index in decided)]
    wrong = dcmean.decision_errors(sums, counts)

    # Phase non-overlap at the circuit's own load, from reset release on
    gap_12 = waveforms.nonoverlap(analog["time"], analog["xdut.p1"], analog["xdut.p2"], vdd / 2, release[0])
    gap_21 = waveforms.nonoverlap(analog["time"], analog["xdut.p2"], analog["xdut.p1"], vdd / 2, release[0])

    # The logic's drive against P1, while the bottom plates sample the input
    driven = np.max([column(analog, f"xdut.{name}{unit}") for name in ("up", "dn") for unit in range(7)], axis=0)
    drive_release = waveforms.nonoverlap(analog["time"], driven, analog["xdut.p1"], vdd / 2, release[0])
    drive_onset = waveforms.nonoverlap(analog["time"], analog["xdut.p1"], driven, vdd / 2, release[0])

    # Thresholds as the loop sees them, over the counted periods
    counted_periods = [position for position, index in enumerate(decided) if index >= settle]
    words = [None if None in thermo[decided[position]] else thermo[decided[position]] for position in counted_periods]
    ranges = dcmean.latch_thresholds([sums[position] for position in counted_periods], words)

    codes = [None if None in word else sum(bit << index for index, bit in enumerate(word)) for word in code[settle:]]
    return Periods(thermo, sel, code, release[0], dwa, decided, sums, counts, wrong, gap_12, gap_21,
                   drive_release, drive_onset, codes, ranges)


# ----------------------------------------------------------------------------
# Phase timing
# ----------------------------------------------------------------------------
# Figures of the phase edges in the circuit, each (name, later edge, earlier
# edge), both read in the same period from its start. P2 falls early in the
# period that follows its rise.

PHASES = ("xdut.p1", "xdut.p1e", "xdut.p2", "xdut.p2e", "xdut.strobe", "xdut.lclk")
TIMING = (
    ("p1_rise_ns", ("xdut.p1", "rise"), None),
    ("p1e_rise_to_p1_ns", ("xdut.p1", "rise"), ("xdut.p1e", "rise")),
    ("lclk_rise_to_p1_ns", ("xdut.p1", "rise"), ("xdut.lclk", "rise")),
    ("strobe_lead_ns", ("xdut.p1", "fall"), ("xdut.strobe", "rise")),
    ("early_advance_1_ns", ("xdut.p1", "fall"), ("xdut.p1e", "fall")),
    ("nonoverlap_12_ns", ("xdut.p2", "rise"), ("xdut.p1", "fall")),
    ("strobe_into_p2_ns", ("xdut.strobe", "fall"), ("xdut.p2", "rise")),
    ("early_advance_2_ns", ("xdut.p2", "fall"), ("xdut.p2e", "fall")),
    ("nonoverlap_21_ns", ("xdut.p1", "rise"), ("xdut.p2", "fall")),
)


def phase_timing(analog, vdd, period, start):
    """(least, greatest) of each TIMING figure in ns over the periods after start.

    Every period must hold exactly one crossing of VDD/2 each way by every
    phase, or the figures cannot be read and the call fails. strobe_idle_mv
    is the highest STROBE level from 0.5 ns after each fall until 0.5 ns
    before the next rise.
    """
    time = analog["time"]
    count = int(round((time[-1] - start) / period))
    if count < 1:
        raise waveforms.WaveformError("no whole period after the start")
    edges = {}
    for name in PHASES:
        for direction, find in (("rise", waveforms.rising_edges), ("fall", waveforms.falling_edges)):
            found = np.array([edge for edge in find(time, analog[name], vdd / 2) if edge > start])
            if list((found - start) // period) != list(range(count)):
                raise waveforms.WaveformError(f"{name} does not {direction} once in every period")
            edges[(name, direction)] = found
    figures = {}
    for figure, later, earlier in TIMING:
        base = edges[earlier] if earlier else start + period * np.arange(count)
        values = (edges[later] - base) * 1e9
        figures[figure] = (float(values.min()), float(values.max()))

    # STROBE between its pulses
    idle = []
    for fall, rise in zip(edges[("xdut.strobe", "fall")], edges[("xdut.strobe", "rise")][1:]):
        inside = (time > fall + 0.5e-9) & (time < rise - 0.5e-9)
        if np.any(inside):
            idle.append(float(np.max(analog["xdut.strobe"][inside])))
    if not idle:
        raise waveforms.WaveformError("STROBE has no gap between two pulses")
    figures["strobe_idle_mv"] = (min(idle) * 1e3, max(idle) * 1e3)
    return figures
