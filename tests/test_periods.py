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


def run(count=6, total=0.1, swap=False):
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

    digital = {"time": time, "rst_n": pulse(time, [RELEASE], [time[-1] + 1]), "xdut.lclk": lclk}
    for unit in range(dcmean.UNITS):
        bit = 1 if unit < count else 0
        digital[f"xdut.d{unit}"] = np.full_like(time, VDD * bit)
        held = [selections[min(int(instant // PERIOD), len(starts) - 1)][unit] for instant in time]
        digital[f"xdut.sel{unit}"] = VDD * np.array(held, dtype=float)
    for bit in range(3):
        digital[f"code{bit}"] = np.full_like(time, VDD * ((count >> bit) & 1))
    analog = {"time": time, "xdut.strobe": strobe, "xdut.sump": np.full_like(time, 0.9 + total / 2),
              "xdut.sumn": np.full_like(time, 0.9 - total / 2),
              "xdut.p1": p2 if swap else p1, "xdut.p2": p1 if swap else p2}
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
    digital["xdut.sel6"] = np.full_like(digital["time"], VDD)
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
    del digital["xdut.sel3"]
    with pytest.raises(KeyError):
        periods.measure(analog, digital, VDD, PERIOD, SETTLE, COUNTED)
