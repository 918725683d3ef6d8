# ============================================================================
# latch.py    decision time, kickback and hold of the flash latches
# ============================================================================

from dataclasses import dataclass, field

import numpy as np

from . import waveforms

LATCHES = 7
BEFORE_CLOCK = 0.1e-9
HELD = 0.9

# Nodes of the modulator deck. REFP and REFN of each latch are the tap pair
# that circuits/flash.sp wires to it.
FLASH = "xdut.xflash"
TAPS = [("t3n", "t3p"), ("t2n", "t2p"), ("t1n", "t1p"), ("vcm", "vcm"),
        ("t1p", "t1n"), ("t2p", "t2n"), ("t3p", "t3n")]


class LatchError(waveforms.WaveformError):
    """Latch waveforms that cannot be measured."""


@dataclass
class Signals:
    time: np.ndarray
    ck: np.ndarray
    sump: np.ndarray
    sumn: np.ndarray
    p1: np.ndarray
    p2: np.ndarray
    oa: list
    ob: list
    d: list
    taps: list


@dataclass
class Decision:
    latch: int
    clock: float
    decided: bool
    decision_ps: float = float("nan")
    margin_mv: float = float("nan")
    hold_v: float = float("nan")
    held_change: bool = False


@dataclass
class Period:
    clock: float
    decisions: list
    kick_diff_mv: float
    kick_cm_mv: float
    lead_ns: float
    reset_ns: float


@dataclass
class Summary:
    periods: list = field(default_factory=list)
    slowest: Decision = None
    kick_diff_mv: float = 0.0
    kick_cm_mv: float = 0.0
    lead_ns: float = float("inf")
    reset_ns: float = float("inf")
    hold_v: float = float("inf")
    held_changes: int = 0
    undecided: int = 0


# ----------------------------------------------------------------------------
# Nodes and file
# ----------------------------------------------------------------------------

def tap_node(name):
    return "xdut.vcm" if name == "vcm" else f"{FLASH}.{name}"


def nodes():
    """Every vector that the measurement reads, in the order it is written."""
    names = [f"{FLASH}.ck", "xdut.sump", "xdut.sumn", "xdut.p1", "xdut.p2"]
    for index in range(LATCHES):
        names += [f"{FLASH}.xl{index}.oa", f"{FLASH}.xl{index}.ob", f"xdut.d{index}"]
    return names + sorted({tap_node(name) for pair in TAPS for name in pair})


def signals(wave):
    """Signals from the columns of a wrdata file of the modulator deck."""
    def column(name):
        if name not in wave:
            raise LatchError(f"the waveforms hold no {name}")
        return wave[name]

    return Signals(
        time=column("time"), ck=column(f"{FLASH}.ck"), sump=column("xdut.sump"), sumn=column("xdut.sumn"),
        p1=column("xdut.p1"), p2=column("xdut.p2"),
        oa=[column(f"{FLASH}.xl{index}.oa") for index in range(LATCHES)],
        ob=[column(f"{FLASH}.xl{index}.ob") for index in range(LATCHES)],
        d=[column(f"xdut.d{index}") for index in range(LATCHES)],
        taps=[(column(tap_node(positive)), column(tap_node(negative))) for positive, negative in TAPS])


def read(path):
    return signals(waveforms.read_wrdata(path))


# ----------------------------------------------------------------------------
# Crossings and extremes
# ----------------------------------------------------------------------------

def crossings(time, values, level, rising):
    if rising:
        return waveforms.rising_edges(time, values, level)
    return waveforms.rising_edges(time, -values, -level)


def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def first_above(time, values, level, start, stop):
    """First time in [start, stop] at which values rise through level, or None."""
    span_time = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    span = span_values(time, values, start, stop)
    above = np.nonzero(span >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return start
    t0, t1, v0, v1 = span_time[index - 1], span_time[index], span[index - 1], span[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def span_values(time, values, start, stop):
    """Values from start to stop, the interpolated ends included."""
    inside = (time > start) & (time < stop)
    return np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))


def only_edge(edges, start, stop, name, clock):
    inside = [edge for edge in edges if start < edge < stop]
    if len(inside) != 1:
        raise LatchError(f"{len(inside)} {name} edges around the latch clock at {clock * 1e9:.3f} ns, not one")
    return inside[0]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def held_split(time, split, vdd, decided, fall):
    """Smallest split from the top of the regeneration until the clock falls.

    The split is exactly vdd/2 at the decision and still rising, so the hold
    starts at the first peak after the split reaches HELD * vdd. A core that
    never gets there gives the largest split it reached.
    """
    held = first_above(time, split, HELD * vdd, decided, fall)
    if held is None:
        return float(span_values(time, split, decided, fall).max())
    values = span_values(time, split, held, fall)
    falling = np.nonzero(np.diff(values) < 0)[0]
    return float(values[falling[0]:].min()) if len(falling) else float(values[-1])


def decision(signal, index, vdd, clock, fall, before):
    """Timing, margin and hold of one latch in the period that the clock rise at clock starts."""
    time = signal.time
    split = np.abs(signal.oa[index] - signal.ob[index])
    if value_at(time, split, clock) >= vdd / 2:
        raise LatchError(f"latch {index} was not precharged when its clock rose at {clock * 1e9:.3f} ns")
    decided = first_above(time, split, vdd / 2, clock, fall)
    if decided is None:
        return Decision(index, clock, decided=False)

    # side the core chose, with OA low setting D high
    high = value_at(time, signal.ob[index], decided) > value_at(time, signal.oa[index], decided)
    positive, negative = signal.taps[index]
    total = value_at(time, signal.sump - signal.sumn, before)
    tap = value_at(time, positive - negative, before)
    margin = (total - tap) * (1 if high else -1)

    hold = held_split(time, split, vdd, decided, fall)

    output = signal.d[index]
    flips = [edge for edge in crossings(time, output, vdd / 2, True) + crossings(time, output, vdd / 2, False)
             if decided < edge < fall]
    settled = (value_at(time, output, fall) > vdd / 2) == high
    return Decision(index, clock, decided=True, decision_ps=(decided - clock) * 1e12, margin_mv=margin * 1e3,
                    hold_v=hold, held_change=len(flips) > 1 or not settled)


def measure(signal, vdd, start):
    """Latch timing of every latch clock that rises after start."""
    time = signal.time
    rises = [edge for edge in crossings(time, signal.ck, vdd / 2, True) if edge > start]
    falls = crossings(time, signal.ck, vdd / 2, False)
    if not rises:
        raise LatchError(f"the latch clock never rises after {start * 1e9:.3f} ns")
    p1_falls = crossings(time, signal.p1, vdd / 2, False)
    p2_rises = crossings(time, signal.p2, vdd / 2, True)

    summary = Summary()
    for number, clock in enumerate(rises):
        after = [edge for edge in falls if edge > clock]
        if not after:
            raise LatchError(f"the latch clock rising at {clock * 1e9:.3f} ns never falls")
        fall = after[0]
        before = clock - BEFORE_CLOCK
        if before < time[0]:
            raise LatchError(f"the record starts less than {BEFORE_CLOCK * 1e9:g} ns before the latch clock")

        # P1 and P2 edges of this period lie between the clock's neighbouring edges.
        earlier = [edge for edge in falls if edge < clock]
        opening = earlier[-1] if earlier else time[0]
        closing = rises[number + 1] if number + 1 < len(rises) else time[-1]
        p1_fall = only_edge(p1_falls, opening, closing, "P1 falling", clock)
        p2_rise = only_edge(p2_rises, opening, closing, "P2 rising", clock)

        decisions = [decision(signal, index, vdd, clock, fall, before) for index in range(LATCHES)]
        done = [entry for entry in decisions if entry.decided]
        if not done:
            raise LatchError(f"no latch decided after the clock rise at {clock * 1e9:.3f} ns")
        last = clock + max(entry.decision_ps for entry in done) * 1e-12

        difference = span_values(time, signal.sump - signal.sumn, before, last)
        common = span_values(time, (signal.sump + signal.sumn) / 2, before, last)
        period = Period(clock, decisions,
                        kick_diff_mv=float(np.abs(difference - difference[0]).max()) * 1e3,
                        kick_cm_mv=float(np.abs(common - common[0]).max()) * 1e3,
                        lead_ns=(p1_fall - last) * 1e9, reset_ns=(p2_rise - last) * 1e9)
        summary.periods.append(period)

        for entry in done:
            if summary.slowest is None or entry.decision_ps > summary.slowest.decision_ps:
                summary.slowest = entry
            summary.hold_v = min(summary.hold_v, entry.hold_v)
        summary.undecided += len(decisions) - len(done)
        summary.held_changes += any(entry.held_change for entry in done)
        summary.kick_diff_mv = max(summary.kick_diff_mv, period.kick_diff_mv)
        summary.kick_cm_mv = max(summary.kick_cm_mv, period.kick_cm_mv)
        summary.lead_ns = min(summary.lead_ns, period.lead_ns)
        summary.reset_ns = min(summary.reset_ns, period.reset_ns)
    return summary
