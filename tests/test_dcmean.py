# ============================================================================
# test_dcmean.py    tests of the code mean, DWA check and power
# ============================================================================

import numpy as np
import pytest

from macrosigma import dcmean, waveforms
from macrosigma.waveforms import WaveformError


def test_mean_error_of_known_codes():
    # code 5 is +3/7 V
    assert dcmean.mean_error_pct([5] * 256, 0.5) == pytest.approx(100 * (0.5 - 3 / 7))
    assert dcmean.mean_error_pct([3, 4] * 128, 0.0) == pytest.approx(0.0)
    assert dcmean.mean_error_pct([3, 4] * 128, 0.01) == pytest.approx(1.0)
    assert dcmean.mean_error_pct([7] * 10, 0.5) == pytest.approx(50.0)


def test_mean_error_sees_a_sign_swap():
    assert dcmean.mean_error_pct([1] * 8, 5 / 7) == pytest.approx(100 * 10 / 7)
    assert dcmean.mean_error_pct([6] * 8, 5 / 7) == pytest.approx(0.0)


def test_mean_error_fails_on_missing_codes():
    with pytest.raises(WaveformError):
        dcmean.mean_error_pct([], 0.0)
    with pytest.raises(WaveformError):
        dcmean.mean_error_pct([3, None, 4], 0.0)
    with pytest.raises(WaveformError):
        dcmean.mean_error_pct([3, 8], 0.0)


def test_power_signs():
    assert dcmean.supply_power_mw([(1.8, -1e-3)]) == pytest.approx(1.8)
    # a reference that sinks current gives power back
    assert dcmean.supply_power_mw([(1.8, -1e-3), (0.4, 1e-4)]) == pytest.approx(1.76)
    with pytest.raises(WaveformError):
        dcmean.supply_power_mw([(1.8, float("nan"))])


def test_rotation():
    assert dcmean.rotation(3, 5) == [1, 0, 0, 0, 0, 1, 1]
    assert dcmean.rotation(0, 2) == [0] * 7
    assert dcmean.rotation(7, 4) == [1] * 7


def sequence(counts, reverse=False, double_step=False):
    """Sampled bits of a correct DWA run, or of one with a planted slip."""
    thermo, sel, code, pointer = [], [], [], 0
    for count in counts:
        bits = [1 if unit < count else 0 for unit in range(7)]
        chosen = dcmean.rotation(count, pointer)
        thermo.append(bits)
        sel.append(chosen[::-1] if reverse else chosen)
        code.append([(count >> bit) & 1 for bit in range(3)])
        pointer = (pointer + count * (2 if double_step else 1)) % 7
    return thermo, sel, code, [True] * len(counts)


COUNTS = [3, 4, 5, 2, 6, 1, 0, 7, 3, 3, 4, 2, 5, 4, 3, 3]


def test_correct_dwa_has_no_errors():
    report = dcmean.check_dwa(*sequence(COUNTS), first=0)
    assert report.errors == 0 and report.unknowns == 0 and report.use_spread <= 1


def test_reversed_bit_order_is_caught():
    report = dcmean.check_dwa(*sequence(COUNTS, reverse=True), first=0)
    assert report.errors > 0


def test_double_pointer_step_is_caught():
    report = dcmean.check_dwa(*sequence(COUNTS, double_step=True), first=0)
    assert report.errors > 0


def test_unknown_after_reset_counts_and_before_does_not():
    thermo, sel, code, steps = sequence(COUNTS)
    sel[1][2] = None
    assert dcmean.check_dwa(thermo, sel, code, steps, first=0).unknowns == 1
    assert dcmean.check_dwa(thermo, sel, code, steps, first=2).unknowns == 0


def test_wrong_code_bits_are_caught():
    thermo, sel, code, steps = sequence(COUNTS)
    code[4] = [1, 0, 0]
    assert dcmean.check_dwa(thermo, sel, code, steps, first=0).errors == 1


def test_unequal_lengths_fail():
    thermo, sel, code, steps = sequence(COUNTS)
    with pytest.raises(WaveformError):
        dcmean.check_dwa(thermo, sel[:-1], code, steps, first=0)


def drive_of(selections):
    """P2 and P1 samples of a right reference switch drive."""
    active = [(sel, [1 - bit for bit in sel], [1 - bit for bit in sel], list(sel)) for sel in selections]
    idle = [([0] * 7, [0] * 7) for _ in selections]
    return active, idle


def test_right_drive_has_no_faults():
    thermo, sel, code, steps = sequence(COUNTS)
    faults = dcmean.drive_faults(*drive_of(sel))
    assert faults == [[] for _ in COUNTS]
    assert dcmean.check_dwa(thermo, sel, code, steps, first=0, drive=faults).errors == 0


def test_drive_faults_each_count_once_per_period():
    thermo, sel, code, steps = sequence(COUNTS)
    active, idle = drive_of(sel)
    up, up_n, down, down_n = active[3]
    active[3] = (up, up_n, list(up), down_n)            # a unit driven both ways
    active[5] = (active[5][0], list(active[5][0]), active[5][2], active[5][3])   # complement equal
    idle[7] = ([0, 0, 1, 0, 0, 0, 0], [0] * 7)           # a unit driven while the input is sampled
    idle[9] = ([0] * 7, [0, 0, 0, 0, 0, 0, 1])
    faults = dcmean.drive_faults(active, idle)
    assert [period for period, found in enumerate(faults) if found] == [3, 5, 7, 9]
    assert dcmean.check_dwa(thermo, sel, code, steps, first=0, drive=faults).errors == 4
    assert dcmean.check_dwa(thermo, sel, code, steps, first=6, drive=faults).errors == 2


def test_undriven_unit_and_unknown_drive_are_faults():
    active, idle = drive_of([[1, 1, 0, 0, 0, 0, 0]] * 2)
    up, up_n, down, down_n = active[0]
    active[0] = (up, up_n, [0] * 7, [1] * 7)             # units 2 to 6 go neither way
    idle[1] = ([None] + [0] * 6, [0] * 7)
    faults = dcmean.drive_faults(active, idle)
    assert any("neither way" in line for line in faults[0])
    assert faults[1] == ["unknown drive bit"]


def test_garbled_drive_samples_fail():
    active, idle = drive_of([[1, 0, 0, 0, 0, 0, 0]] * 3)
    with pytest.raises(WaveformError):
        dcmean.drive_faults(active, idle[:-1])
    active[1] = (active[1][0][:6], *active[1][1:])
    with pytest.raises(WaveformError):
        dcmean.drive_faults(active, idle)
    thermo, sel, code, steps = sequence(COUNTS)
    with pytest.raises(WaveformError):
        dcmean.check_dwa(thermo, sel, code, steps, first=0, drive=[[]] * 3)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-9 1.8 0.5\n2e-9 1.8 0\n")
    wave = waveforms.read_wrdata(path)
    assert list(wave) == ["time", "v(a)", "v(b)"]
    assert wave["v(b)"][1] == 0.5


def test_read_wrdata_fails_on_garbled_or_missing(tmp_path):
    with pytest.raises(WaveformError):
        waveforms.read_wrdata(tmp_path / "none.txt")
    path = tmp_path / "g.txt"
    path.write_text("time v(a)\n0 0\n1e-9 x\n")
    with pytest.raises(WaveformError):
        waveforms.read_wrdata(path)
    path.write_text("time v(a)\n0 0\n1e-9\n")
    with pytest.raises(WaveformError):
        waveforms.read_wrdata(path)


def test_logic_levels_and_edges():
    assert waveforms.logic_levels([0.1, 0.9, 1.7], 1.8) == [0, None, 1]
    time = np.linspace(0, 10e-9, 11)
    ramp = np.clip((time - 2e-9) * 0.9e9, 0, 1.8)  # crosses 0.9 V at 3 ns
    assert waveforms.rising_edges(time, ramp, 0.9) == pytest.approx([3e-9])
    assert waveforms.rising_edges(time, 1.8 - ramp, 0.9) == []


def phase(levels, vdd=1.8, edge=0.1e-9):
    """Time and volts of a phase from (start, end) pairs of its high level,
    with linear edges of the given length centred on each instant."""
    points = [(0.0, 0.0)]
    for start, end in levels:
        points += [(start - edge / 2, 0.0), (start + edge / 2, vdd), (end - edge / 2, vdd), (end + edge / 2, 0.0)]
    points.append((200e-9, 0.0))
    return points


def two_phases(first, second):
    one, two = phase(first), phase(second)
    time = np.array(sorted({t for t, _ in one} | {t for t, _ in two}))
    return (time, np.interp(time, *zip(*one)), np.interp(time, *zip(*two)))


def test_nonoverlap_known_gaps_in_both_orders():
    # P1 falls at 30 ns and P2 rises at 30.5 ns, P2 falls at 61 ns and P1
    # rises again at 63.5 ns
    time, p1, p2 = two_phases([(1e-9, 30e-9), (63.5e-9, 92.5e-9)], [(30.5e-9, 61e-9), (93e-9, 123.5e-9)])
    assert waveforms.nonoverlap(time, p1, p2, 0.9) == pytest.approx(0.5e-9, abs=1e-12)
    assert waveforms.nonoverlap(time, p2, p1, 0.9) == pytest.approx(2.5e-9, abs=1e-12)


def test_nonoverlap_takes_the_smallest_gap_wherever_it_falls():
    early = two_phases([(1e-9, 30e-9), (63e-9, 92e-9)], [(30.3e-9, 61e-9), (92.8e-9, 123e-9)])
    late = two_phases([(1e-9, 30e-9), (63e-9, 92e-9)], [(30.8e-9, 61e-9), (92.3e-9, 123e-9)])
    assert waveforms.nonoverlap(*early, 0.9) == pytest.approx(0.3e-9, abs=1e-12)
    assert waveforms.nonoverlap(*late, 0.9) == pytest.approx(0.3e-9, abs=1e-12)


def test_nonoverlap_reads_an_overlap_as_negative():
    time, p1, p2 = two_phases([(1e-9, 30e-9)], [(29.8e-9, 61e-9)])
    assert waveforms.nonoverlap(time, p1, p2, 0.9) == pytest.approx(-0.2e-9, abs=1e-12)


def test_nonoverlap_skips_falls_before_start():
    time, p1, p2 = two_phases([(1e-9, 30e-9), (63e-9, 92e-9)], [(30.2e-9, 61e-9), (93e-9, 123e-9)])
    assert waveforms.nonoverlap(time, p1, p2, 0.9, start=40e-9) == pytest.approx(1e-9, abs=1e-12)


def test_nonoverlap_fails_without_a_following_rise():
    time, p1, p2 = two_phases([(1e-9, 30e-9)], [(0.5e-9, 0.6e-9)])
    with pytest.raises(WaveformError):
        waveforms.nonoverlap(time, p1, np.zeros_like(time), 0.9)
    with pytest.raises(WaveformError):
        waveforms.nonoverlap(time, p1, p2, 0.9, start=50e-9)


# Decisions against the sum at the strobe

GAIN = dcmean.ADDER_GAIN


def test_ideal_code_at_known_levels():
    assert dcmean.ideal_code(0.0) == 3
    assert dcmean.ideal_code(0.5) == 5
    assert dcmean.ideal_code(-0.5) == 2
    assert dcmean.ideal_code(1.2) == 7
    assert dcmean.ideal_code(-1.2) == 0


def test_right_decisions_have_no_errors():
    levels = [0.5, 0.1, -0.3, 0.9, -1.0, 0.0]
    codes = [dcmean.ideal_code(level) for level in levels]
    assert dcmean.decision_errors([level * GAIN for level in levels], codes) == []


def test_planted_wrong_decision_is_caught():
    # the complement of code 5 is 2, as a flipped flash gives
    levels = [0.5, 0.5, 0.5, 0.5]
    codes = [5, 5, 2, 5]
    assert dcmean.decision_errors([level * GAIN for level in levels], codes) == [2]


def test_one_code_near_a_threshold_is_not_an_error():
    # 0.28 lies just below the threshold at 2/7, where a scaled flash says 5
    assert dcmean.decision_errors([0.28 * GAIN, -0.28 * GAIN], [5, 2]) == []


def test_swapped_sum_sign_is_caught():
    levels = [0.6, -0.6]
    codes = [dcmean.ideal_code(level) for level in levels]
    assert dcmean.decision_errors([-level * GAIN for level in levels], codes) == [0, 1]


def test_gain_off_by_two_is_caught():
    levels = [0.9, -0.9]
    codes = [dcmean.ideal_code(level) for level in levels]
    assert dcmean.decision_errors([level * GAIN for level in levels], codes, gain=2 * GAIN) == [0, 1]


def test_unknown_decision_counts():
    assert dcmean.decision_errors([0.0, 0.0], [None, 3]) == [0]


def test_garbled_decisions_fail():
    with pytest.raises(WaveformError):
        dcmean.decision_errors([0.0, 0.1], [3])
    with pytest.raises(WaveformError):
        dcmean.decision_errors([0.0], [9])
    with pytest.raises(WaveformError):
        dcmean.decision_errors([float("nan")], [3])
    with pytest.raises(WaveformError):
        dcmean.decision_errors([], [])


# ----------------------------------------------------------------------------
# Thresholds seen in the circuit
# ----------------------------------------------------------------------------

SWEEP = np.linspace(-0.2, 0.2, 401)


def flash_words(sums, scales):
    """Seven latch outputs of a flash whose thresholds are scaled per latch."""
    return [[int(total > (2 * latch - 6) / 7 * GAIN * scales[latch]) for latch in range(7)] for total in sums]


def test_exact_thresholds_read_zero():
    ranges = dcmean.latch_thresholds(SWEEP, flash_words(SWEEP, [1.0] * 7))
    assert dcmean.threshold_error_pct(ranges)[0] == 0.0
    low, high, misses = ranges[6]
    assert low < 6 / 52 <= high and high - low < 0.0011 and misses == 0


def test_scaled_threshold_is_found():
    error, latch = dcmean.threshold_error_pct(dcmean.latch_thresholds(SWEEP, flash_words(SWEEP, [0.8] * 7)))
    assert 19 < error <= 20


def test_worst_latch_is_picked_in_both_orders():
    first = [1.0, 0.9, 1.0, 1.0, 1.0, 1.0, 1.2]
    second = [1.2, 1.0, 1.0, 1.0, 1.0, 0.9, 1.0]
    error, latch = dcmean.threshold_error_pct(dcmean.latch_thresholds(SWEEP, flash_words(SWEEP, first)))
    assert latch == 6 and 19 < error <= 20
    error, latch = dcmean.threshold_error_pct(dcmean.latch_thresholds(SWEEP, flash_words(SWEEP, second)))
    assert latch == 0 and 19 < error <= 20


def test_threshold_gain_off_by_two_is_caught():
    ranges = dcmean.latch_thresholds(SWEEP, flash_words(SWEEP, [1.0] * 7))
    assert dcmean.threshold_error_pct(ranges, gain=2 * GAIN)[0] > 45


def test_threshold_swapped_sign_is_caught():
    words = [[1 - bit for bit in word] for word in flash_words(SWEEP, [1.0] * 7)]
    assert dcmean.threshold_error_pct(dcmean.latch_thresholds(SWEEP, words))[0] > 100


def test_unknown_words_are_left_out_and_garbled_ones_fail():
    words = flash_words(SWEEP, [1.0] * 7)
    words[200] = None
    assert dcmean.threshold_error_pct(dcmean.latch_thresholds(SWEEP, words))[0] == 0.0
    with pytest.raises(WaveformError):
        dcmean.latch_thresholds(SWEEP[:3], words[:2])
    with pytest.raises(WaveformError):
        dcmean.latch_thresholds([0.0], [[0, 1]])
    with pytest.raises(WaveformError):
        dcmean.latch_thresholds([float("nan")], [[0] * 7])


def test_a_flash_that_never_toggles_fails():
    ranges = dcmean.latch_thresholds([0.0, 0.01], [[1, 1, 1, 0, 0, 0, 0]] * 2)
    assert ranges[0] is None
    with pytest.raises(WaveformError):
        dcmean.threshold_error_pct(ranges)
