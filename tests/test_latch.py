# ============================================================================
# test_latch.py    tests of the flash latch timing measurement
# ============================================================================

import numpy as np
import pytest

from macrosigma import latch
from macrosigma.waveforms import WaveformError

VDD = 1.8
STEP = 2e-12
PERIOD = 20e-9
CLOCK = 5e-9
CLOCK_HIGH = 3e-9
P1_FALL = 2e-9
P2_RISE = 2.5e-9
EDGE = 40e-12
TAPS = [(2 * index - 6) / 7 * 0.1346 for index in range(latch.LATCHES)]


def ramp(time, at, width=EDGE):
    """0 before and 1 after a linear edge centred on at."""
    return np.clip((time - at) / width + 0.5, 0.0, 1.0)


def pulse(time, rise, fall):
    return VDD * (ramp(time, rise) - ramp(time, fall))


def period(decisions=(100,) * 7, highs=(True,) * 7, total=0.05, kick_diff=0.0, kick_cm=0.0, **faults):
    """One latch clock: decision times in ps (None never decides) and the side each latch takes."""
    return dict(decisions=decisions, highs=highs, total=total, kick_diff=kick_diff, kick_cm=kick_cm, **faults)


def build(periods):
    """Signals of consecutive periods, each with its latch clock rising at CLOCK."""
    time = np.arange(0.0, len(periods) * PERIOD, STEP)
    ck, p1, p2 = np.zeros_like(time), np.full_like(time, VDD), np.zeros_like(time)
    difference, common = np.zeros_like(time), np.full_like(time, 0.9)
    splits = [np.zeros_like(time) for _ in range(latch.LATCHES)]
    sides = [np.zeros_like(time) for _ in range(latch.LATCHES)]
    outputs = [np.zeros_like(time) for _ in range(latch.LATCHES)]

    for number, spec in enumerate(periods):
        start = number * PERIOD
        clock = start + CLOCK
        fall = clock + CLOCK_HIGH
        ck += pulse(time, clock, fall)
        p1 -= pulse(time, clock + spec.get("p1_fall", P1_FALL), start + PERIOD - 2e-9)
        p2 += pulse(time, clock + spec.get("p2_rise", P2_RISE), clock + 8e-9)
        inside = (time >= start) & (time < start + PERIOD)
        difference[inside] = spec["total"]
        difference += spec["kick_diff"] * (ramp(time, clock + 50e-12, 100e-12) - ramp(time, clock + 8e-9))
        common -= spec["kick_cm"] * (ramp(time, clock + 50e-12, 100e-12) - ramp(time, clock + 8e-9))

        for index in range(latch.LATCHES):
            decided = spec["decisions"][index]
            high = spec["highs"][index]
            # the split rises linearly through vdd/2 at the decision
            if decided is None:
                rising = 0.3 * ramp(time, clock + 200e-12, 400e-12)
            else:
                rising = VDD * np.clip((time - clock) / (2 * decided * 1e-12), 0.0, 1.0)
            split = rising * (1 - ramp(time, fall + 100e-12, 200e-12)) * (time >= clock)
            if spec.get("droop") and spec["droop"][0] == index:
                split -= spec["droop"][1] * (ramp(time, clock + 1.4e-9, 200e-12) - ramp(time, clock + 1.8e-9, 200e-12))
            splits[index] += split
            sides[index][inside] = 1.0 if high else -1.0

            # D follows 100 ps after the decision, unless told not to
            if decided is not None and not (spec.get("stuck") == index):
                level = VDD if high else 0.0
                before = outputs[index][np.searchsorted(time, clock)]
                outputs[index] += (level - before) * ramp(time, clock + decided * 1e-12 + 100e-12)
            if spec.get("glitch") == index:
                sign = -1.0 if high else 1.0
                outputs[index] += sign * VDD * (ramp(time, clock + 1.0e-9) - ramp(time, clock + 1.2e-9))

    oa = [VDD - np.where(side > 0, split, 0.0) for split, side in zip(splits, sides)]
    ob = [VDD - np.where(side < 0, split, 0.0) for split, side in zip(splits, sides)]
    taps = [(np.full_like(time, 0.9 + level / 2), np.full_like(time, 0.9 - level / 2)) for level in TAPS]
    return latch.Signals(time=time, ck=ck, sump=common + difference / 2, sumn=common - difference / 2,
                         p1=p1, p2=p2, oa=oa, ob=ob, d=outputs, taps=taps)


# ----------------------------------------------------------------------------
# Decision time and margin
# ----------------------------------------------------------------------------

def test_decision_time_runs_from_the_clock_rise():
    times = (100, 120, 90, 187, 110, 95, 105)
    summary = latch.measure(build([period(times)]), VDD, 0.0)
    assert summary.slowest.latch == 3
    # twice this, or a start at the clock fall, is far outside the tolerance
    assert summary.slowest.decision_ps == pytest.approx(187, abs=3)
    assert [entry.decision_ps for entry in summary.periods[0].decisions] == pytest.approx(times, abs=3)
    assert len(summary.periods) == 1


def test_margin_is_signed_by_the_decision():
    highs = (True, True, True, True, False, False, False)
    summary = latch.measure(build([period(highs=highs, total=0.05)]), VDD, 0.0)
    margins = [entry.margin_mv for entry in summary.periods[0].decisions]
    expected = [(50 - 1e3 * level) * (1 if high else -1) for level, high in zip(TAPS, highs)]
    assert margins == pytest.approx(expected, abs=0.01)
    assert margins[3] == pytest.approx(50.0, abs=0.01)
    assert margins[4] == pytest.approx(1e3 * TAPS[4] - 50, abs=0.01)


def test_slowest_decision_is_found_in_both_orders():
    early = period((150, 100, 100, 100, 100, 100, 100))
    late = period((100, 100, 100, 100, 100, 230, 100))
    for order in ([early, late], [late, early]):
        summary = latch.measure(build(order), VDD, 0.0)
        assert summary.slowest.latch == 5
        assert summary.slowest.decision_ps == pytest.approx(230, abs=3)
        assert summary.lead_ns == pytest.approx(2.0 - 0.230, abs=0.005)
        assert summary.reset_ns == pytest.approx(2.5 - 0.230, abs=0.005)


def test_periods_before_start_are_left_out():
    signal = build([period((100, 100, 100, 100, 100, 300, 100)), period()])
    summary = latch.measure(signal, VDD, PERIOD)
    assert len(summary.periods) == 1
    assert summary.slowest.decision_ps == pytest.approx(100, abs=3)


# ----------------------------------------------------------------------------
# Kickback and phase margins
# ----------------------------------------------------------------------------

def test_kicks_are_taken_from_before_the_clock():
    small = period(kick_diff=0.004, kick_cm=0.030)
    large = period(kick_diff=-0.012, kick_cm=0.080)
    for order in ([small, large], [large, small]):
        summary = latch.measure(build(order), VDD, 0.0)
        assert summary.kick_diff_mv == pytest.approx(12.0, abs=0.05)
        assert summary.kick_cm_mv == pytest.approx(80.0, abs=0.05)


def test_lead_and_reset_follow_the_phase_edges():
    near = period(p1_fall=0.9e-9, p2_rise=1.3e-9)
    summary = latch.measure(build([period(), near]), VDD, 0.0)
    assert summary.lead_ns == pytest.approx(0.9 - 0.1, abs=0.005)
    assert summary.reset_ns == pytest.approx(1.3 - 0.1, abs=0.005)


def test_a_decision_after_p1_falls_gives_a_negative_lead():
    summary = latch.measure(build([period((100, 100, 100, 400, 100, 100, 100), p1_fall=0.3e-9)]), VDD, 0.0)
    assert summary.lead_ns == pytest.approx(-0.1, abs=0.005)


# ----------------------------------------------------------------------------
# Hold
# ----------------------------------------------------------------------------

def test_a_clean_hold_stays_at_the_supply():
    summary = latch.measure(build([period()]), VDD, 0.0)
    assert summary.hold_v == pytest.approx(VDD, abs=0.01)
    assert summary.held_changes == 0


def test_the_deepest_droop_is_found_in_both_orders():
    shallow = period(droop=(2, 0.2))
    deep = period(droop=(6, 0.5))
    for order in ([shallow, deep], [deep, shallow]):
        summary = latch.measure(build(order), VDD, 0.0)
        assert summary.hold_v == pytest.approx(VDD - 0.5, abs=0.01)


def test_an_output_that_changes_while_held_counts():
    summary = latch.measure(build([period(), period(glitch=4), period()]), VDD, 0.0)
    assert summary.held_changes == 1
    assert [any(entry.held_change for entry in item.decisions) for item in summary.periods] == [False, True, False]


def test_an_output_that_never_follows_counts():
    highs = (False,) * 7
    summary = latch.measure(build([period(highs=highs), period(stuck=1)]), VDD, 0.0)
    assert summary.held_changes == 1
    assert summary.periods[1].decisions[1].held_change


def test_a_latch_that_never_decides_is_counted():
    summary = latch.measure(build([period((100, 100, None, 100, 100, 140, 100))]), VDD, 0.0)
    assert summary.undecided == 1
    assert not summary.periods[0].decisions[2].decided
    assert summary.slowest.latch == 5
    assert summary.slowest.decision_ps == pytest.approx(140, abs=3)


# ----------------------------------------------------------------------------
# Inputs that cannot be measured
# ----------------------------------------------------------------------------

def test_no_latch_deciding_fails():
    with pytest.raises(latch.LatchError, match="no latch decided"):
        latch.measure(build([period((None,) * 7)]), VDD, 0.0)


def test_a_core_left_split_at_the_clock_fails():
    signal = build([period()])
    signal.oa[0] = np.zeros_like(signal.time)
    with pytest.raises(latch.LatchError, match="not precharged"):
        latch.measure(signal, VDD, 0.0)


def test_no_clock_after_start_fails():
    with pytest.raises(latch.LatchError, match="never rises"):
        latch.measure(build([period()]), VDD, PERIOD)


def test_a_missing_phase_edge_fails():
    signal = build([period()])
    signal.p1[:] = VDD
    with pytest.raises(latch.LatchError, match="P1 falling"):
        latch.measure(signal, VDD, 0.0)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        latch.read(tmp_path / "latch.txt")


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "latch.txt"
    path.write_text("time xdut.xflash.ck\n0 0\n1e-9 1.8 0.3\n")
    with pytest.raises(WaveformError):
        latch.read(path)


def test_a_file_without_the_latch_nodes_fails(tmp_path):
    path = tmp_path / "latch.txt"
    path.write_text("time xdut.xflash.ck xdut.sump\n0 0 0.9\n1e-9 1.8 0.9\n")
    with pytest.raises(latch.LatchError, match="xdut.sumn"):
        latch.read(path)


def test_a_written_file_reads_back(tmp_path):
    signal = build([period((100, 100, 100, 160, 100, 100, 100))])
    columns = {"time": signal.time, "xdut.xflash.ck": signal.ck, "xdut.sump": signal.sump,
               "xdut.sumn": signal.sumn, "xdut.p1": signal.p1, "xdut.p2": signal.p2}
    for index in range(latch.LATCHES):
        columns[f"xdut.xflash.xl{index}.oa"] = signal.oa[index]
        columns[f"xdut.xflash.xl{index}.ob"] = signal.ob[index]
        columns[f"xdut.d{index}"] = signal.d[index]
    for index, (positive, negative) in enumerate(latch.TAPS):
        columns[latch.tap_node(positive)] = signal.taps[index][0]
        columns[latch.tap_node(negative)] = signal.taps[index][1]
    names = latch.nodes()
    assert sorted(names) == sorted(name for name in columns if name != "time")
    rows = np.column_stack([signal.time] + [columns[name] for name in names])
    path = tmp_path / "latch.txt"
    np.savetxt(path, rows, header=" ".join(["time"] + names), comments="", fmt="%.10e")
    summary = latch.measure(latch.read(path), VDD, 0.0)
    assert summary.slowest.latch == 3
    assert summary.slowest.decision_ps == pytest.approx(160, abs=3)
