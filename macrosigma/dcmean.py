# ============================================================================
# dcmean.py    code mean, DWA sequence check and power of a modulator run
# ============================================================================

from dataclasses import dataclass, field

import numpy as np

from .waveforms import WaveformError, finite

UNITS = 7

# The ladder's tap spacing of 2/52 V equals (2/7) g for this adder gain, so the
# flash thresholds fall at the loop's ideal levels when g is this value.
ADDER_GAIN = 7 / 52


def level(code):
    """Differential DAC level in volts (FS = 1 V) for a code of 0 to 7."""
    return (2 * code - UNITS) / UNITS


def mean_error_pct(codes, dc_input):
    """|mean of the output levels - input| in % of full scale."""
    codes = list(codes)
    if not codes:
        raise WaveformError("no output codes to average")
    if any(code is None or not 0 <= code <= UNITS for code in codes):
        raise WaveformError("an output code is unknown or out of range")
    return abs(float(np.mean([level(code) for code in codes])) - dc_input) * 100


def threshold(latch, gain=1.0):
    """Ideal threshold of latch 0 to 6, (2i - 6)/7 of the loop scale, times gain."""
    return (2 * latch - 6) / UNITS * gain


def ideal_code(loop_level):
    """Code that the ideal thresholds give for a loop-scale level."""
    return sum(1 for index in range(UNITS) if loop_level > threshold(index))


def decision_errors(sums, codes, gain=ADDER_GAIN):
    """Periods whose code lies two or more codes from the ideal decision.

    sums holds the differential latch input just before each strobe and codes
    the thermometer count that the flash then held, or None where a bit was
    unknown, which counts as wrong. A flash offset or a threshold scale error
    moves a decision by one code near a threshold, so only a step of two
    codes or more counts as a wrong decision.
    """
    sums, codes = list(sums), list(codes)
    if len(sums) != len(codes):
        raise WaveformError("the sums and the codes differ in length")
    if not codes:
        raise WaveformError("no decisions to check")
    wrong = []
    for period, (total, code) in enumerate(zip(sums, codes)):
        finite(total, "a sum at the strobe")
        if code is not None and not 0 <= code <= UNITS:
            raise WaveformError(f"decision {period} is out of range")
        if code is None or abs(code - ideal_code(total / gain)) >= 2:
            wrong.append(period)
    return wrong


def latch_thresholds(sums, words):
    """Range of sums that best separates each latch's decisions.

    sums holds the differential latch input just before each strobe and words
    the seven latch outputs that followed, or None where a bit was unknown.
    Each latch gets the (low, high) range of split points that leave the
    fewest decisions on the wrong side, with that count, or None if it never
    decided both ways. An open end is an infinite bound.
    """
    sums, words = list(sums), list(words)
    if len(sums) != len(words):
        raise WaveformError("the sums and the latch words differ in length")
    known = [(finite(total, "a sum at the strobe"), word) for total, word in zip(sums, words) if word is not None]
    for _, word in known:
        if len(word) != UNITS or any(bit not in (0, 1) for bit in word):
            raise WaveformError("a latch word is not seven bits")
    ranges = []
    for latch in range(UNITS):
        pairs = sorted((total, word[latch]) for total, word in known)
        ones = sum(bit for _, bit in pairs)
        if ones in (0, len(pairs)):
            ranges.append(None)
            continue

        # split k puts pairs[:k] below the threshold
        misses = [len(pairs) - ones]
        for _, bit in pairs:
            misses.append(misses[-1] + (1 if bit == 1 else -1))
        fewest = min(misses)
        best = [split for split, count in enumerate(misses) if count == fewest]
        low = pairs[best[0] - 1][0] if best[0] > 0 else -np.inf
        high = pairs[best[-1]][0] if best[-1] < len(pairs) else np.inf
        ranges.append((low, high, fewest))
    return ranges


def threshold_error_pct(ranges, gain=ADDER_GAIN):
    """Worst distance of an ideal threshold from its latch's range, in %.

    Returns (percent, latch) over the latches with a range, leaving out the
    middle one, whose ideal threshold is 0. A range that holds the ideal
    threshold counts as 0, so the figure is a lower bound on the error.
    """
    worst = None
    for latch, bounds in enumerate(ranges):
        if bounds is None or latch == UNITS // 2:
            continue
        ideal = threshold(latch, gain)
        low, high, _ = bounds
        distance = 0.0 if low <= ideal <= high else min(abs(low - ideal), abs(high - ideal))
        error = distance / abs(ideal) * 100
        if worst is None or error > worst[0]:
            worst = (error, latch)
    if worst is None:
        raise WaveformError("no outer latch decided both ways")
    return worst


def supply_power_mw(supplies):
    """Power delivered by (volts, ngspice branch current) pairs, in mW.

    ngspice gives a voltage source's current flowing into its positive node,
    so a source that delivers power reads a negative current.
    """
    return -sum(finite(volts, "a supply voltage") * finite(current, "a supply current")
                for volts, current in supplies) * 1e3


def rotation(count, pointer):
    """Selection of count units starting at pointer, modulo 7."""
    return [1 if (unit - pointer) % UNITS < count else 0 for unit in range(UNITS)]


@dataclass
class DwaReport:
    errors: int = 0
    unknowns: int = 0
    use_spread: int = 0
    messages: list = field(default_factory=list)


def check_dwa(thermo, sel, code, steps, first, drive=None):
    """Check every period from first on against the pointer rule.

    thermo, sel and code hold each period's sampled bits (0, 1 or None).
    steps[n] tells whether the pointer register takes a step at the clock edge
    that ends period n. A period counts as one error when any unit is selected
    other than the thermometer count rotated by the pointer, when the code
    bits differ from that count, when a bit is unknown, or when the cumulative
    use counts of two units, taken since the pointer's first step, differ by
    more than one. drive, where given, holds each period's faults of the
    reference switch drive (see drive_faults), which count as well.
    """
    if not (len(thermo) == len(sel) == len(code) == len(steps)):
        raise WaveformError("the sampled vectors differ in length")
    if drive is not None and len(drive) != len(thermo):
        raise WaveformError("the drive faults and the sampled vectors differ in length")
    report, pointer, uses, counting = DwaReport(), 0, [0] * UNITS, False
    for period in range(len(thermo)):
        bits = [*thermo[period], *sel[period], *code[period]]
        wrong = []
        if None in bits:
            wrong.append("unknown bit")
            if period >= first:
                report.unknowns += 1
        else:
            count = sum(thermo[period])
            if sum(bit << index for index, bit in enumerate(code[period])) != count:
                wrong.append(f"code {code[period]} for {count} ones")
            if list(sel[period]) != rotation(count, pointer):
                wrong.append(f"sel {sel[period]} for {count} ones from pointer {pointer}")
            if counting:
                uses = [total + bit for total, bit in zip(uses, sel[period])]
                spread = max(uses) - min(uses)
                report.use_spread = max(report.use_spread, spread)
                if spread > 1:
                    wrong.append(f"unit use counts {uses}")
            if steps[period]:
                pointer = (pointer + count) % UNITS
                counting = True
        if drive is not None:
            wrong.extend(drive[period])
        if wrong and period >= first:
            report.errors += 1
            if len(report.messages) < 10:
                report.messages.append(f"period {period}: " + ", ".join(wrong))
    return report


def drive_faults(active, idle):
    """Faults of the reference switch drive in each period.

    active holds each period's (up, up_n, down, down_n) bits sampled in P2,
    and idle its (up, down) bits sampled in P1. In P2 every unit must go
    exactly one way with both complements right, and in P1 no unit may be
    driven, because the bottom plates then sample the input. An unknown bit
    is a fault.
    """
    active, idle = list(active), list(idle)
    if len(active) != len(idle):
        raise WaveformError("the P2 and P1 drive samples differ in length")
    faults = []
    for period, ((up, up_n, down, down_n), (idle_up, idle_down)) in enumerate(zip(active, idle)):
        lines = [up, up_n, down, down_n, idle_up, idle_down]
        if any(len(line) != UNITS for line in lines):
            raise WaveformError(f"period {period}: a drive sample is not seven bits")
        found = []
        if any(bit is None for line in lines for bit in line):
            found.append("unknown drive bit")
        else:
            for unit in range(UNITS):
                if up[unit] == down[unit]:
                    found.append(f"unit {unit} driven {'both ways' if up[unit] else 'neither way'} in P2")
                if up_n[unit] == up[unit] or down_n[unit] == down[unit]:
                    found.append(f"unit {unit} complement wrong in P2")
                if idle_up[unit] or idle_down[unit]:
                    found.append(f"unit {unit} driven in P1")
        faults.append(found)
    return faults
