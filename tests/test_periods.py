# ============================================================================
# test_periods.py    tests of the period samples of a whole run
# ============================================================================

import numpy as np
import pytest

from macrosigma import dcmean, periods, waveforms

VDD = 1.8
PERIOD = 62.5e-9
SETTLE = 4
COUNTED = 6
RELEASE = 2 * PERIOD + 10e-9
STEP = 0.25e-9


def pulse(time, rises, falls):
    """0 V or VDD, high from each rise to the fall after it, with 0.1 ns edges."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / 0.1e-9, 0, 1) - np.clip((time - fall) / 0.1e-9, 0, 1)
    return VDD * level


def run(count=6, total=0.1, swap=False, drive_late=0.0):
    """Waveforms of a loop that holds count units and a sum of total at every strobe."""
    time = np.arange(0, (SETTLE + COUNTED) * PERIOD + STEP / 2, STEP)
    starts = np.arange(SETTLE + COUNTED) * PERIOD
    p1 = pulse(time, starts + 2e-9, starts + 34e-9)
    p2 = pulse(time, starts + 35e-9, starts + 61e-9)
    strobe = pulse(time, starts + 32e-9, starts + 36e-9)
    lclk = pulse(time, starts + 2e-9, starts + 34e-9)

    # The pointer steps by count from the third LCLK rise after release on.
    pointer, selections = 0, []
    edges = [start + 2e-9 for start in starts if start + 2e-9 > RELEASE]
    for start in starts:
        selections.append(dcmean.rotation(count, pointer))
        if any(start + periods.SAMPLE_AT < edge <= start + PERIOD + periods.SAMPLE_AT for edge in edges[2:]):
            pointer = (pointer + count) % dcmean.UNITS

    # The logic drives each unit one way from 0.25 ns after P2 rises until
    # 0.25 ns after it falls.
    window = pulse(time, starts + 35.25e-9, starts + 61.25e-9 + drive_late) / VDD
    digital = {"time": time, "rst_n": pulse(time, [RELEASE], [time[-1] + 1]), "xdut.lclk": lclk}
    analog = {"time": time, "xdut.strobe": strobe, "xdut.sump": np.full_like(time, 0.9 + total / 2),
              "xdut.sumn": np.full_like(time, 0.9 - total / 2),
              "xdut.p1": p2 if swap else p1, "xdut.p2": p1 if swap else p2}
    for unit in range(dcmean.UNITS):
        bit = 1 if unit < count else 0
        digital[f"xdut.d{unit}"] = np.full_like(time, VDD * bit)
        held = np.array([selections[min(int(instant // PERIOD), len(starts) - 1)][unit] for instant in time])
        up, down = VDD * held * window, VDD * (1 - held) * window
        for name, line in (("up", up), ("upb", VDD - up), ("dn", down), ("dnb", VDD - down)):
            digital[f"xdut.{name}{unit}"] = line
        analog[f"xdut.up{unit}"], analog[f"xdut.dn{unit}"] = up, down
    for bit in range(3):
        digital[f"code{bit}"] = np.full_like(time, VDD * ((count >> bit) & 1))
    return analog, digital


def test_a_clean_run_reads_its_codes_and_gaps():
    found = periods.measure(*run(), VDD, PERIOD, SETTLE, COUNTED)
    assert found.codes == [6] * COUNTED
    assert found.wrong == []
    assert found.dwa.errors == 0
    assert found.decided == list(range(2, SETTLE + COUNTED))
    assert found.sums == pytest.approx([0.1] * len(found.decided))
    assert found.gap_12 == pytest.approx(1e-9, abs=1e-12)
    assert found.gap_21 == pytest.approx(3.5e-9, abs=1e-12)
    assert found.drive_release == pytest.approx(3.25e-9, abs=1e-12)
    assert found.drive_onset == pytest.approx(1.25e-9, abs=1e-12)


def test_a_drive_held_into_p1_reads_a_negative_gap():
    found = periods.measure(*run(drive_late=4.0e-9), VDD, PERIOD, SETTLE, COUNTED)
    assert found.drive_release == pytest.approx(-0.75e-9, abs=1e-12)
    assert found.drive_onset == pytest.approx(1.25e-9, abs=1e-12)


def test_a_unit_driven_both_ways_counts():
    analog, digital = run(count=3)
    digital["xdut.dn0"] = digital["xdut.up0"].copy()
    found = periods.measure(analog, digital, VDD, PERIOD, SETTLE, COUNTED)
    assert found.dwa.errors == SETTLE + COUNTED - found.decided[0]


def test_a_unit_driven_in_p1_counts():
    analog, digital = run(count=3)
    time = digital["time"]
    digital["xdut.dn5"] = np.where((time % PERIOD > 15e-9) & (time % PERIOD < 25e-9) & (time > 5 * PERIOD),
                                   VDD, digital["xdut.dn5"])
    found = periods.measure(analog, digital, VDD, PERIOD, SETTLE, COUNTED)
    assert found.dwa.errors == SETTLE + COUNTED - 5


def test_swapped_phases_swap_the_gaps():
    found = periods.measure(*run(swap=True), VDD, PERIOD, SETTLE, COUNTED)
    assert found.gap_12 == pytest.approx(3.5e-9, abs=1e-12)
    assert found.gap_21 == pytest.approx(1e-9, abs=1e-12)


def test_a_code_two_off_the_sum_counts():
    found = periods.measure(*run(count=4), VDD, PERIOD, SETTLE, COUNTED)
    assert found.codes == [4] * COUNTED
    assert len(found.wrong) == len(found.decided)
    assert found.dwa.errors == 0


def test_a_selection_off_the_pointer_counts():
    analog, digital = run(count=2)
    digital["xdut.up6"] = np.full_like(digital["time"], VDD)
    found = periods.measure(analog, digital, VDD, PERIOD, SETTLE, COUNTED)
    assert found.dwa.errors > 0


def test_no_reset_release_fails():
    analog, digital = run()
    digital["rst_n"] = np.zeros_like(digital["time"])
    with pytest.raises(waveforms.WaveformError, match="RST_N"):
        periods.measure(analog, digital, VDD, PERIOD, SETTLE, COUNTED)


def test_a_missing_strobe_fails():
    analog, digital = run()
    time = analog["time"]
    analog["xdut.strobe"] = np.where((time > 5 * PERIOD) & (time < 6 * PERIOD), 0.0, analog["xdut.strobe"])
    with pytest.raises(waveforms.WaveformError, match="no strobe"):
        periods.measure(analog, digital, VDD, PERIOD, SETTLE, COUNTED)


def test_a_missing_column_fails():
    analog, digital = run()
    del digital["xdut.up3"]
    with pytest.raises(waveforms.WaveformError, match="xdut.up3"):
        periods.measure(analog, digital, VDD, PERIOD, SETTLE, COUNTED)


# ----------------------------------------------------------------------------
# Phase timing
# ----------------------------------------------------------------------------

def phases(p1e_fall=33.6e-9, strobe_fall=36.0e-9, glitch=False):
    time = np.arange(0, (SETTLE + COUNTED) * PERIOD + STEP / 2, STEP / 5)
    starts = np.arange(SETTLE + COUNTED) * PERIOD
    analog = {
        "time": time,
        "xdut.p1": pulse(time, starts + 2e-9, starts + 34e-9),
        "xdut.p1e": pulse(time, starts + 1.8e-9, starts + p1e_fall),
        "xdut.p2": pulse(time, starts + 35e-9, starts + PERIOD + 1.2e-9),
        "xdut.p2e": pulse(time, starts + 34.8e-9, starts + PERIOD + 0.8e-9),
        "xdut.strobe": pulse(time, starts + 32e-9, starts + strobe_fall),
        "xdut.lclk": pulse(time, starts + 1.9e-9, starts + 33.9e-9),
    }
    if glitch:
        analog["xdut.strobe"] += np.where(np.abs(time - 7 * PERIOD - 10e-9) < 0.2e-9, 0.3, 0.0)
    return analog


def test_phase_timing_reads_each_edge_against_its_partner():
    found = periods.phase_timing(phases(), VDD, PERIOD, SETTLE * PERIOD)
    expected = {"p1_rise_ns": 2.05, "p1e_rise_to_p1_ns": 0.2, "lclk_rise_to_p1_ns": 0.1, "strobe_lead_ns": 2.0,
                "early_advance_1_ns": 0.4, "nonoverlap_12_ns": 1.0, "strobe_into_p2_ns": 1.0,
                "early_advance_2_ns": 0.4, "nonoverlap_21_ns": 0.8}
    for name, value in expected.items():
        assert found[name] == pytest.approx((value, value), abs=1e-3), name
    assert found["strobe_idle_mv"][1] < 1


def test_phase_timing_sees_a_late_early_phase_and_a_strobe_pulse():
    found = periods.phase_timing(phases(p1e_fall=34.3e-9, glitch=True), VDD, PERIOD, SETTLE * PERIOD)
    assert found["early_advance_1_ns"] == pytest.approx((-0.3, -0.3), abs=1e-3)
    assert found["strobe_idle_mv"][1] == pytest.approx(300, abs=5)


def test_phase_timing_fails_on_a_missing_edge():
    analog = phases()
    time = analog["time"]
    analog["xdut.lclk"] = np.where((time > 6 * PERIOD) & (time < 7 * PERIOD), 0.0, analog["xdut.lclk"])
    with pytest.raises(waveforms.WaveformError, match="xdut.lclk"):
        periods.phase_timing(analog, VDD, PERIOD, SETTLE * PERIOD)
