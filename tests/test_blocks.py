# ============================================================================
# test_blocks.py    tests of the block fits behind the model's parameters
# ============================================================================

import math

import numpy as np
import pytest

from macrosigma import blocks
from macrosigma.blocks import BlockError
from macrosigma.waveforms import WaveformError

IDEAL = np.array([(2 * latch - 6) / 7 for latch in range(7)])


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def slewed_step(tau, slew, step, start=2e-9, stop=30e-9, points=6001):
    """Output that slews from 0 and then settles, as the model has it."""
    time = np.linspace(0, stop, points)
    elapsed = np.clip(time - start, 0, None)
    slewing = abs(step) / slew - tau
    remaining = np.where(elapsed < slewing, abs(step) - slew * elapsed,
                         slew * tau * np.exp(-(elapsed - slewing) / tau))
    return time, np.sign(step) * (abs(step) - remaining)


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_time_constant_and_slew_rate_come_back(step):
    time, output = slewed_step(0.7e-9, 0.15e9, step)
    found = blocks.settling(time, output, 0.0, 2e-9, 29e-9)
    assert found.tau == pytest.approx(0.7e-9, rel=0.03)
    assert found.slew == pytest.approx(0.15e9, rel=0.03)
    assert found.step == pytest.approx(step, rel=1e-6)


def test_twice_the_slew_rate_is_read_as_twice():
    time, output = slewed_step(0.7e-9, 0.3e9, 0.5)
    found = blocks.settling(time, output, 0.0, 2e-9, 29e-9)
    assert found.slew == pytest.approx(0.3e9, rel=0.03)
    assert not found.slew == pytest.approx(0.15e9, rel=0.3)


def test_twice_the_time_constant_is_read_as_twice():
    time, output = slewed_step(1.4e-9, 0.15e9, 0.5)
    found = blocks.settling(time, output, 0.0, 2e-9, 29e-9)
    assert found.tau == pytest.approx(1.4e-9, rel=0.03)


def test_a_step_that_does_not_slew_has_no_slew_rate():
    time = np.linspace(0, 30e-9, 3001)
    output = 0.05 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 0.7e-9))
    with pytest.raises(BlockError, match="did not slew"):
        blocks.settling(time, output, 0.0, 2e-9, 29e-9)


def test_a_linear_step_may_take_the_least_slew_rate():
    time = np.linspace(0, 30e-9, 3001)
    output = 0.05 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 0.7e-9))
    found = blocks.settling(time, output, 0.0, 2e-9, 29e-9, linear_ok=True)
    assert found.tau == pytest.approx(0.7e-9, rel=0.03)
    assert found.slew == pytest.approx(0.05 / 0.7e-9, rel=0.03)
    falling = blocks.settling(time, -output, 0.0, 2e-9, 29e-9, linear_ok=True)
    assert falling.slew == pytest.approx(found.slew, rel=1e-6) and falling.step < 0


def test_a_slewed_step_keeps_its_slew_rate_when_linear_steps_are_allowed():
    time, output = slewed_step(0.7e-9, 0.15e9, 0.5)
    found = blocks.settling(time, output, 0.0, 2e-9, 29e-9, linear_ok=True)
    assert found.slew == pytest.approx(0.15e9, rel=0.03)


def test_slew_for_tail_inverts_the_model():
    tau, slew, step = 1e-9, 0.2e9, 0.5
    slewing = step / slew - tau
    extrapolated = slew * tau * math.exp(slewing / tau)
    assert blocks.slew_for_tail(step, tau, extrapolated) == pytest.approx(slew, rel=1e-6)


def test_garbled_settling_records_fail():
    time, output = slewed_step(0.7e-9, 0.15e9, 0.5)
    broken = output.copy()
    broken[100] = np.nan
    with pytest.raises(BlockError):
        blocks.settling(time, broken, 0.0, 2e-9, 29e-9)
    with pytest.raises(BlockError):
        blocks.settling(time[::-1], output, 0.0, 2e-9, 29e-9)
    with pytest.raises(BlockError):
        blocks.settling(time, output, 0.0, 2e-9, 40e-9)
    with pytest.raises(BlockError):
        blocks.settling(time[:3], output[:3], 0.0, 0.0, 29e-9)


def test_a_crossing_is_found_in_its_window():
    time = np.linspace(0, 10e-9, 1001)
    plate = np.where(time < 4e-9, 0.9, 0.4)
    assert blocks.crossing(time, plate, 1e-9, 8e-9, falling=True) == pytest.approx(4e-9, abs=1e-11)
    with pytest.raises(BlockError):
        blocks.crossing(time, plate, 1e-9, 8e-9, falling=False)
    with pytest.raises(BlockError):
        blocks.crossing(time, plate, 5e-9, 8e-9, falling=True)


# ----------------------------------------------------------------------------
# Integrator steps
# ----------------------------------------------------------------------------

SELECTED = np.array([[0] * 7, [1] * 7, [1] * 7, [0] * 7, [1, 0, 0, 0, 0, 0, 0], [1] * 7, [0] * 7])


def held_outputs(gain, constant, leak, weights, vref=1.0):
    held = [0.0]
    for row in SELECTED:
        level = -np.sum((2 * row - 1) * weights) * vref
        held.append(held[-1] + gain * level + constant + leak * held[-1])
    return np.array(held)


def test_dac_gain_constant_and_leak_come_back():
    weights = np.array([1.001, 0.999, 1.0, 1.0005, 0.9995, 1.0, 1.0]) / 7
    held = held_outputs(0.499, 12e-6, -6e-4, weights)
    fit = blocks.fit_dac_steps(held, SELECTED, weights, 1.0)
    assert fit.gain == pytest.approx(0.499, rel=1e-9)
    assert fit.constant == pytest.approx(12e-6, abs=1e-12)
    assert fit.leak == pytest.approx(-6e-4, rel=1e-6)
    assert fit.residual < 1e-12
    assert fit.freedom == 4


def test_a_constant_of_the_other_sign_is_read_so():
    weights = np.full(7, 1 / 7)
    fit = blocks.fit_dac_steps(held_outputs(0.499, -12e-6, -6e-4, weights), SELECTED, weights, 1.0)
    assert fit.constant == pytest.approx(-12e-6, abs=1e-12)


def test_dac_steps_need_enough_rows_and_clean_input():
    weights = np.full(7, 1 / 7)
    held = held_outputs(0.5, 0, -6e-4, weights)
    with pytest.raises(BlockError):
        blocks.fit_dac_steps(held[:3], SELECTED[:2], weights, 1.0)
    with pytest.raises(BlockError):
        blocks.fit_dac_steps(held, SELECTED[:-1], weights, 1.0)
    with pytest.raises(BlockError):
        blocks.fit_dac_steps(held, SELECTED, weights * 2, 1.0)
    broken = held.copy()
    broken[2] = np.inf
    with pytest.raises(BlockError):
        blocks.fit_dac_steps(broken, SELECTED, weights, 1.0)
    # all periods alike leave the leak undetermined
    with pytest.raises(BlockError):
        blocks.fit_dac_steps(np.zeros(8), np.zeros((7, 7), int), weights, 1.0)


def test_second_integrator_coefficient_and_leak_come_back():
    first = np.array([0, 0.5, 0, -0.5, 0, 0.357, -0.143, 0.357])
    second = [0.0]
    for value in first[:-1]:
        second.append(second[-1] + 0.997 * value - 2.4e-3 * second[-1] + 5e-6)
    fit = blocks.fit_input_steps(first, np.array(second))
    assert fit.coefficient == pytest.approx(0.997, rel=1e-9)
    assert fit.leak == pytest.approx(-2.4e-3, rel=1e-6)
    assert fit.constant == pytest.approx(5e-6, abs=1e-12)
    with pytest.raises(BlockError):
        blocks.fit_input_steps(first, np.array(second)[:-1])


def test_gain_and_offset_from_the_summing_node():
    outputs = np.array([0.5, 0.0, -0.5, 0.0, 0.357, -0.143])
    summing = 40e-6 - outputs / 850
    gain, offset = blocks.amplifier_gain(outputs, summing)
    assert gain == pytest.approx(850, rel=1e-9)
    assert offset == pytest.approx(40e-6, abs=1e-12)
    with pytest.raises(BlockError, match="not against it"):
        blocks.amplifier_gain(outputs, -summing)
    with pytest.raises(BlockError):
        blocks.amplifier_gain(outputs * 0.01, summing)


def test_closed_loop_ratio_and_leak_gain_follow_the_charge_equation():
    ratio, parasitic, gain = 0.5, 0.05, 850
    scale = 1 + (1 + ratio + parasitic) / gain
    coefficient = ratio / scale
    assert blocks.closed_loop_ratio(coefficient, ratio, parasitic, gain) == pytest.approx(ratio, rel=1e-12)
    leak = (1 + (1 + parasitic) / gain) / scale - 1
    assert blocks.leak_gain(leak, ratio, parasitic) == pytest.approx(gain, rel=1e-9)
    with pytest.raises(BlockError):
        blocks.leak_gain(-leak, ratio, parasitic)


def capacitances(units, integrating):
    values = {}
    for unit in range(7):
        values[f"unit_p{unit}"] = units[unit]
        values[f"unit_n{unit}"] = units[unit] * 1.002
    for unit in range(14):
        values[f"integ_p{unit}"] = integrating
        values[f"integ_n{unit}"] = integrating * 1.002
    return values


def test_unit_ratios_from_the_capacitors():
    units = [150e-15, 150.3e-15, 149.7e-15, 150e-15, 150e-15, 150e-15, 150e-15]
    ratios = blocks.capacitance_ratios(capacitances(units, 150e-15))
    assert ratios == pytest.approx(np.array(units) / (14 * 150e-15), rel=1e-12)
    values = capacitances(units, 150e-15)
    del values["integ_n13"]
    with pytest.raises(BlockError, match="integ_n13"):
        blocks.capacitance_ratios(values)
    values = capacitances(units, 150e-15)
    values["unit_p3"] = 1.5e-9
    with pytest.raises(BlockError):
        blocks.capacitance_ratios(values)


def test_parasitic_from_the_charge_at_the_summing_node():
    # Ci (Vs - Vo) + Cs (Vt - Vb) + Cp Vs held, with the plates moving too
    time = np.linspace(0, 20e-9, 2001)
    decay = np.exp(-time / 1e-9)
    summing = -0.05 * decay
    top = summing - 0.01 * decay
    bottom = 0.4 + 0.02 * decay
    ratio, parasitic = 0.5, 0.19
    output = summing + ratio * (top - bottom) + parasitic * summing
    output = output - output[-1]
    found = blocks.parasitic_ratio(time, output, summing, top, bottom, ratio, 0.0, 19e-9)
    assert found == pytest.approx(parasitic, rel=1e-6)
    # bottom plates with the wrong sign give another figure
    swapped = blocks.parasitic_ratio(time, output, summing, top, 0.8 - bottom, ratio, 0.0, 19e-9)
    assert not swapped == pytest.approx(parasitic, rel=0.1)
    with pytest.raises(BlockError):
        blocks.parasitic_ratio(time, output, summing, top[:-1], bottom, ratio, 0.0, 19e-9)


# ----------------------------------------------------------------------------
# Adder and flash
# ----------------------------------------------------------------------------

def test_adder_gains_come_back():
    rng = np.random.default_rng(3)
    inputs = rng.uniform(-1, 1, 20)
    first = np.where(np.arange(20) == 0, 0.08, 0.0)
    second = np.where(np.arange(20) == 1, -0.3, 0.0)
    sums = 0.133 * (inputs + 3.96 * first + 1.98 * second) + 20e-6
    gain, weight1, weight2, offset, residual = blocks.adder_gains(inputs, first, second, sums)
    assert (gain, weight1, weight2) == pytest.approx((0.133, 3.96, 1.98), rel=1e-9)
    assert offset == pytest.approx(20e-6, abs=1e-12)
    assert residual < 1e-12
    with pytest.raises(BlockError):
        blocks.adder_gains(inputs, np.zeros(20), second, sums)
    with pytest.raises(BlockError):
        blocks.adder_gains(inputs, first, second, -sums)


def search(below, above, resolution=0.004):
    """Bisection and sweeps as the flash deck runs them, on latches whose
    threshold is below after a decision of 0 and above after a 1.

    Returns the loop values, the decisions before and after each period and
    the marks of the bisection periods.
    """
    state = np.zeros(7, int)
    values, before, after = [], [], []

    def period(value):
        nonlocal state
        decided = (value > np.where(state == 1, above, below)).astype(int)
        values.append(value)
        before.append(state)
        after.append(decided)
        state = decided
        return decided

    found = np.zeros(7)
    for latch in (3, 4, 2, 5, 1, 6, 0):
        middle = (below[latch] + above[latch]) / 2
        low, high = middle - 0.1, middle + 0.1
        while high - low > resolution:
            value = (low + high) / 2
            if period(value)[latch]:
                high = value
            else:
                low = value
        found[latch] = (low + high) / 2
    searched = len(values)
    period(found[6] + 0.15)
    for latch in range(6, -1, -1):
        period(found[latch] - 0.01)
    for latch in range(7):
        period(found[latch] + 0.01)
    marks = np.arange(len(values)) < searched
    return np.array(values), np.array(before), np.array(after), marks


def test_thresholds_without_memory_come_back():
    thresholds = 1.1 * IDEAL + np.array([0.01, -0.02, 0.005, 0.003, -0.01, 0.02, -0.015])
    values, previous, decisions, searched = search(thresholds, thresholds)
    found = blocks.latch_thresholds(values, previous, decisions, searched)
    for latch, item in enumerate(found):
        assert item.value == pytest.approx(thresholds[latch], abs=0.004)
        assert item.width <= 0.004 + 1e-12
        assert item.wrong == 0
        assert not item.sticky


def test_a_latch_that_repeats_its_last_decision_is_seen():
    below = 1.1 * IDEAL
    above = below - 0.03
    values, previous, decisions, searched = search(below, above)
    found = blocks.latch_thresholds(values, previous, decisions, searched)
    assert all(item.sticky for item in found)
    for latch, item in enumerate(found):
        assert above[latch] - 0.005 <= item.value <= below[latch] + 0.005
        assert item.below[1] >= below[latch] and item.above[0] <= above[latch]
        shift = blocks.hysteresis(item)
        if shift is not None:
            assert shift[0] < 0


def test_hysteresis_sign_follows_the_brackets():
    item = blocks.Threshold(0.3, 0.01, 0, (0.31, 0.32), (0.28, 0.29), True)
    assert blocks.hysteresis(item) == pytest.approx((-0.03, 0.01))
    swapped = blocks.Threshold(0.3, 0.01, 0, (0.28, 0.29), (0.31, 0.32), False)
    assert blocks.hysteresis(swapped) == pytest.approx((0.03, 0.01))
    assert blocks.hysteresis(blocks.Threshold(0.3, 0.01, 0, (None, 0.29), (0.31, 0.32), False)) is None
    assert blocks.hysteresis(blocks.Threshold(0.3, 0.01, 0, (0.2, 0.29), (0.31, 0.32), False)) is None


def test_a_latch_seen_on_one_side_only_fails():
    thresholds = 1.1 * IDEAL
    values = np.linspace(-0.5, 0.5, 30)
    previous = np.zeros((30, 7), int)
    decisions = (values[:, None] > thresholds).astype(int)
    previous[1:] = decisions[:-1]
    with pytest.raises(BlockError, match="latch 0"):
        blocks.latch_thresholds(values, previous, decisions, np.ones(30, bool))
    with pytest.raises(BlockError):
        blocks.latch_thresholds(values, previous[:-1], decisions, np.ones(30, bool))


def test_scale_and_offsets_split():
    offsets = np.array([0.01, -0.02, 0.005, 0.0, -0.01, 0.02, -0.005])
    thresholds = 1.12 * IDEAL * 0.9996 + offsets
    scale, rest = blocks.threshold_split(thresholds, 0.9996)
    assert scale == pytest.approx(1.12 + np.sum(offsets * IDEAL) / np.sum(IDEAL ** 2) / 0.9996, rel=1e-9)
    assert thresholds == pytest.approx(scale * IDEAL * 0.9996 + rest, abs=1e-12)
    # thresholds of the other sign do not rise from D0 to D6
    with pytest.raises(BlockError, match="do not rise"):
        blocks.threshold_split(-thresholds, 0.9996)
    with pytest.raises(BlockError):
        blocks.threshold_split(thresholds[:6], 0.9996)


def test_a_pure_scale_leaves_no_offset():
    scale, rest = blocks.threshold_split(1.3 * IDEAL, 1.0)
    assert scale == pytest.approx(1.3, rel=1e-12)
    assert rest == pytest.approx(np.zeros(7), abs=1e-12)


# ----------------------------------------------------------------------------
# Records and decks
# ----------------------------------------------------------------------------

def test_a_missing_node_fails():
    wave = {"time": np.array([0.0, 1e-9]), "o1p": np.array([0.9, 0.9])}
    with pytest.raises(WaveformError, match="o1n"):
        blocks.differential(wave, "o1p", "o1n")


def test_selections_read_in_p2_and_reject_a_middle_level():
    time = np.linspace(0, 2 * blocks.PERIOD, 1001)
    wave = {"time": time}
    for unit in range(7):
        wave[f"sel{unit}"] = np.where(time > blocks.PERIOD + 20e-9, 1.8, 0.0) if unit == 2 else np.zeros_like(time)
    rows = blocks.selections(wave, [0, 1], 1.8)
    assert rows.tolist() == [[0] * 7, [0, 0, 1, 0, 0, 0, 0]]
    wave["sel5"] = np.full_like(time, 0.9)
    with pytest.raises(WaveformError, match="SEL5"):
        blocks.selections(wave, [0, 1], 1.8)


def test_deck_text_keeps_the_deck_and_drops_its_cells(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("probe: title\n.include ../circuits/adder.sp\n.include extra.sp\n.param vin_cm = 0.9\nr1 a 0 1k\n.end\n")
    text = blocks.deck_text(deck, "/h/header.spice", "/h/cells.spice", {"vin_cm": "0.8"})
    lines = text.split("\n")
    assert lines[:3] == ["probe", ".include /h/header.spice", ".include /h/cells.spice"]
    assert not any("circuits/adder.sp" in line for line in lines)
    assert any(line.endswith("extra.sp") for line in lines)
    assert ".param vin_cm = 0.8" in lines
    assert lines.count(".end") == 1
