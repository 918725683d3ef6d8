# ============================================================================
# test_model.py    tests of the behavioural loop model
# ============================================================================

import dataclasses
import math

import numpy as np
import pytest

from macrosigma import dcmean, model, spectrum

IDEAL = model.LoopParameters.ideal()
LSB = 2 / 7
SAMPLES = 16384


def varied(**changes):
    return dataclasses.replace(IDEAL, **changes)


def constant(value, periods):
    return np.full(periods, value)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_fields_are_the_shared_interface():
    assert [item.name for item in dataclasses.fields(model.LoopParameters)] == [
        "vref", "unit_ratio", "cp1_ratio", "ota1_gain", "tau1", "slew1", "settle1", "ota1_offset",
        "injection", "cs2_ratio", "cp2_ratio", "ota2_gain", "tau2", "slew2", "settle2", "adder_gains",
        "threshold_scale", "latch_offsets", "ktc_noise", "ota1_noise", "ota1_flicker"]


def test_ideal_values():
    assert IDEAL.vref == 1.0
    assert IDEAL.unit_ratio == pytest.approx((1 / 14,) * 7)
    assert IDEAL.adder_gains == (1.0, 4.0, 2.0)
    assert IDEAL.cs2_ratio == 1.0
    assert IDEAL.ota1_gain >= 1e12 and IDEAL.ota2_gain >= 1e12
    assert IDEAL.tau1 == IDEAL.tau2 == 0.0
    assert math.isinf(IDEAL.slew1) and math.isinf(IDEAL.slew2)
    assert IDEAL.threshold_scale == 1.0 and IDEAL.latch_offsets == (0.0,) * 7
    assert IDEAL.ktc_noise == IDEAL.ota1_noise == IDEAL.ota1_flicker == 0.0
    with pytest.raises(dataclasses.FrozenInstanceError):
        IDEAL.vref = 1.2


@pytest.mark.parametrize("changes", [
    {"unit_ratio": (1 / 14,) * 6},
    {"latch_offsets": (0.0,) * 8},
    {"adder_gains": (1.0, 4.0)},
    {"ota1_gain": float("nan")},
    {"ota2_gain": 0.0},
    {"tau1": -1e-9},
    {"settle2": math.inf},
    {"ktc_noise": -1e-6},
    {"latch_offsets": (0.0,) * 6 + (float("nan"),)},
    {"unit_ratio": (1 / 14,) * 6 + (0.0,)},
    {"vref": None},
])
def test_garbled_parameters_raise(changes):
    with pytest.raises(ValueError):
        varied(**changes)


def test_seeded_latch_offsets():
    first = model.seeded_latch_offsets(0.0857, 3)
    assert first == model.seeded_latch_offsets(0.0857, 3)
    assert first != model.seeded_latch_offsets(0.0857, 4)
    assert np.array(model.seeded_latch_offsets(0.1714, 3)) == pytest.approx(2 * np.array(first))
    spread = np.concatenate([model.seeded_latch_offsets(0.0857, seed) for seed in range(1, 301)])
    assert spread.std() == pytest.approx(0.0857, rel=0.1)
    with pytest.raises(ValueError):
        model.seeded_latch_offsets(float("nan"), 1)


# ----------------------------------------------------------------------------
# Flash
# ----------------------------------------------------------------------------

def test_ideal_thresholds():
    assert model.thresholds(IDEAL) == pytest.approx([(2 * i - 6) / 7 for i in range(7)])
    assert model.thresholds(varied(vref=1.2)) == pytest.approx([1.2 * (2 * i - 6) / 7 for i in range(7)])


def test_threshold_scale_moves_decisions_outward():
    ideal, narrow = model.thresholds(IDEAL), model.thresholds(varied(threshold_scale=0.8))
    assert narrow[4] == pytest.approx(0.8 * 2 / 7)
    # 0.25 lies below 2/7 but above 0.8 x 2/7
    assert model.quantize(0.25, ideal) == 4
    assert model.quantize(0.25, narrow) == 5
    assert model.quantize(-0.25, ideal) == 3
    assert model.quantize(-0.25, narrow) == 2


def test_latch_offset_moves_its_own_threshold():
    up = model.thresholds(varied(latch_offsets=(0.0,) * 4 + (0.05,) + (0.0,) * 2))
    down = model.thresholds(varied(latch_offsets=(0.0,) * 4 + (-0.05,) + (0.0,) * 2))
    assert up[4] == pytest.approx(2 / 7 + 0.05)
    assert down[4] == pytest.approx(2 / 7 - 0.05)
    assert up[:4] == pytest.approx(model.thresholds(IDEAL)[:4])
    assert model.quantize(0.30, up) == 4
    assert model.quantize(0.25, down) == 5
    assert model.quantize(0.30, model.thresholds(IDEAL)) == 5


def test_decision_in_the_loop_follows_the_thresholds():
    # the first period after reset decides on k_in Vin alone
    cases = [
        (0.25, IDEAL, 4),
        (0.25, varied(threshold_scale=0.8), 5),
        (-0.25, varied(threshold_scale=0.8), 2),
        (0.30, varied(latch_offsets=(0.0,) * 4 + (0.05,) + (0.0,) * 2), 4),
        (0.25, varied(latch_offsets=(0.0,) * 4 + (-0.05,) + (0.0,) * 2), 5),
        (0.25, varied(adder_gains=(1.2, 4.0, 2.0)), 5),
    ]
    for level, parameters, code in cases:
        assert model.simulate(parameters, constant(level, 4), seed=1)[2] == code


def test_a_bubble_counts_its_ones():
    offsets = (0.0, 0.0, 0.0, 0.5, 0.0, 0.0, 0.0)
    assert model.quantize(0.4, model.thresholds(varied(latch_offsets=offsets))) == 4


# ----------------------------------------------------------------------------
# Reset and DWA
# ----------------------------------------------------------------------------

def test_reset_holds_the_loop():
    trace = model.run(IDEAL, constant(0.6, 10), seed=1)
    assert trace.codes[:2] == [0, 0]
    assert trace.vo1[:3] == [0.0, 0.0, 0.0] and trace.vo2[:3] == [0.0, 0.0, 0.0]
    assert trace.selections[:2] == [[0] * 7, [0] * 7]
    assert trace.codes[2] == 6
    assert len(trace.codes) == 10
    longer = model.run(IDEAL, constant(0.6, 10), seed=1, reset_periods=4)
    assert longer.codes[:4] == [0] * 4 and longer.codes[4] == 6


def test_first_periods_by_hand():
    # Vin = 0.3: V = 0.3 gives code 5, then 0.3 - 4 x 0.45/7 gives 4, then 0.3 + 4/70 - 0.9/7 gives 4
    trace = model.run(IDEAL, constant(0.3, 6), seed=1)
    assert trace.codes[2:5] == [5, 4, 4]
    assert trace.vo1[3] == pytest.approx(-0.45 / 7)
    assert trace.vo1[4] == pytest.approx(0.1 / 7)
    assert trace.vo2[4] == pytest.approx(-0.45 / 7)
    assert trace.selections[2:5] == [[1, 1, 1, 1, 1, 0, 0], [1, 1, 1, 1, 0, 0, 0], [1, 1, 1, 1, 0, 0, 0]]
    # the pointer's first step is the code of period 4
    assert trace.pointers[2:6] == [0, 0, 0, 4]


def pointer_rule(codes, first_step=4):
    """Selections from a pointer held at 0 through period first_step, then stepping by each code."""
    pointer, selections = 0, []
    for period, code in enumerate(codes):
        selections.append([1 if (unit - pointer) % 7 < code else 0 for unit in range(7)])
        if period >= first_step:
            pointer = (pointer + code) % 7
    return selections


def test_selection_follows_the_pointer_rule():
    # codes of 1 to 6 around the first step, so a step one period early or late shows
    inputs = spectrum.sine_input(40, 3, 40, dbfs=-3.0)
    trace = model.run(IDEAL, inputs, seed=1)
    assert all(0 < code < 7 for code in trace.codes[2:6])
    assert trace.selections == pointer_rule(trace.codes)
    assert trace.selections != pointer_rule(trace.codes, first_step=3)
    assert trace.selections != pointer_rule(trace.codes, first_step=5)


def test_unit_uses_stay_within_one():
    inputs = spectrum.sine_input(4096, 5, 4096, dbfs=-2.0)
    trace = model.run(IDEAL, inputs, seed=1)
    uses, spread = np.zeros(7, int), 0
    for selection in trace.selections[5:]:
        uses += selection
        spread = max(spread, uses.max() - uses.min())
    assert spread <= 1
    assert uses.sum() == sum(trace.codes[5:])

    # the same run meets the checker of whole-circuit runs
    thermo = [[1 if unit < code else 0 for unit in range(7)] for code in trace.codes]
    bits = [[(code >> bit) & 1 for bit in range(3)] for code in trace.codes]
    steps = [period >= 4 for period in range(len(trace.codes))]
    report = dcmean.check_dwa(thermo, trace.selections, bits, steps, first=2)
    assert report.errors == 0 and report.use_spread <= 1


def test_fixed_selection_uses_the_bottom_units():
    trace = model.run(IDEAL, spectrum.sine_input(64, 3, 64), seed=1, select=model.fixed_selection)
    assert all(selection == [1 if unit < code else 0 for unit in range(7)]
               for selection, code in zip(trace.selections, trace.codes))


def test_dwa_shapes_the_error_of_a_large_unit():
    # Unit 3 is selected by a fixed selection exactly when the code is 4 or
    # more, so its error follows the sign of the signal and makes odd harmonics.
    ratios = [1 / 14] * 7
    ratios[3] *= 1.01
    mismatched = varied(unit_ratio=tuple(ratios))
    rotated = model.sine_sndr_db(mismatched, seed=1)
    fixed = model.sine_sndr_db(mismatched, seed=1, select=model.fixed_selection)
    assert rotated > fixed + 10
    assert rotated > 85 and fixed < 75


def test_equal_units_give_the_same_codes_with_either_selection():
    inputs = spectrum.sine_input(2048, 5, 2048)
    assert model.simulate(IDEAL, inputs, 1) == model.simulate(IDEAL, inputs, 1, select=model.fixed_selection)


# ----------------------------------------------------------------------------
# Integrators
# ----------------------------------------------------------------------------

def test_charge_equation_by_hand():
    # (0.1 x (1 + 1.05/100) + 0.5 x 0.2) / (1 + 1.55/100)
    assert model.integrate(0.1, 0.5 * 0.2, 0.5, 0.05, 100.0) == pytest.approx(0.20105 / 1.0155, rel=1e-12)
    assert model.integrate(0.1, 0.5 * 0.2, 0.5, 0.05, 1e12) == pytest.approx(0.2, rel=1e-9)
    assert model.integrate(0.1, 0.0, 0.5, 0.05, 100.0) == pytest.approx(0.1 * 1.0105 / 1.0155, rel=1e-12)


def test_finite_gain_leaks_in_the_loop():
    gain = 100.0
    trace = model.run(varied(ota1_gain=gain, ota2_gain=gain, cp2_ratio=0.1), constant(0.3, 6), seed=1)
    assert trace.codes[2:4] == [5, 4]
    # period 2 moves Vo1 from 0 by 0.5 x 0.3 - 3/14, period 3 by 0.5 x 0.3 - 1/14
    vo1_3 = (0.15 - 3 / 14) / (1 + 1.55 / gain)
    vo1_4 = (vo1_3 * (1 + 1.05 / gain) + 0.15 - 1 / 14) / (1 + 1.55 / gain)
    vo2_4 = vo1_3 / (1 + 2.1 / gain)
    assert trace.vo1[3] == pytest.approx(vo1_3, rel=1e-9)
    assert trace.vo1[4] == pytest.approx(vo1_4, rel=1e-9)
    assert trace.vo2[4] == pytest.approx(vo2_4, rel=1e-9)
    assert abs(trace.vo1[4] - 0.1 / 7) > 5e-5


def test_linear_settling_keeps_its_exponential_error():
    tau, slew = 1.5e-9, 50e6
    assert model.settle(0.0, 0.01, tau, slew, 3e-9) == pytest.approx(0.01 * (1 - math.exp(-2)), rel=1e-12)
    assert model.settle(0.2, 0.19, tau, slew, 3e-9) == pytest.approx(0.19 + 0.01 * math.exp(-2), rel=1e-12)


def test_slewing_step_keeps_the_error_of_the_equation():
    # 0.5 V at 50 V/us slews for 10 ns - 1.5 ns, leaving 1.5 ns of the 10 ns window
    tau, slew, window = 1.5e-9, 50e6, 10e-9
    error = slew * tau * math.exp(-(window - (0.5 / slew - tau)) / tau)
    assert error == pytest.approx(0.075 * math.exp(-1))
    assert model.settle(0.0, 0.5, tau, slew, window) == pytest.approx(0.5 - error, rel=1e-12)
    assert model.settle(0.5, 0.0, tau, slew, window) == pytest.approx(error, rel=1e-12)
    assert model.settle(-0.2, 0.3, tau, slew, window) == pytest.approx(0.3 - error, rel=1e-12)


def test_step_that_slews_through_the_window():
    tau, slew, window = 1.5e-9, 50e6, 10e-9
    assert model.settle(0.0, 1.0, tau, slew, window) == pytest.approx(0.5, rel=1e-12)
    assert model.settle(0.1, -1.0, tau, slew, window) == pytest.approx(-0.4, rel=1e-12)


def test_settling_meets_at_the_slew_boundary():
    tau, slew, window = 1.5e-9, 50e6, 10e-9
    edge = slew * tau
    below = model.settle(0.0, edge * (1 - 1e-9), tau, slew, window)
    above = model.settle(0.0, edge * (1 + 1e-9), tau, slew, window)
    assert below == pytest.approx(above, rel=1e-6)


def test_ideal_settling_is_exact():
    assert model.settle(0.1, 0.3, 0.0, math.inf, 26e-9) == 0.3
    assert model.settle(0.1, 0.3, 1e-9, math.inf, 26e-9) == pytest.approx(0.3 - 0.2 * math.exp(-26))


def test_slew_in_the_loop():
    tau, slew, window = 1.5e-9, 10e6, 8e-9
    trace = model.run(varied(tau1=tau, slew1=slew, settle1=window), constant(0.3, 4), seed=1)
    step = 0.15 - 3 / 14
    slewing = abs(step) / slew - tau
    error = slew * tau * math.exp(-(window - slewing) / tau)
    assert trace.vo1[3] == pytest.approx(step + error, rel=1e-9)
    assert error > 1e-3


# ----------------------------------------------------------------------------
# Code mean
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0.5, -0.5, 0.0, 0.23])
def test_mean_of_256_codes_follows_a_dc_input(level):
    trace = model.run(IDEAL, constant(level, 273), seed=1)
    codes = trace.codes[16:272]
    assert dcmean.mean_error_pct(codes, level) < 0.5

    # the input minus the output, summed, is what integrator 1 holds, 2 Vo1
    residue = level - np.mean(dcmean.level(np.array(codes)))
    assert residue == pytest.approx(2 * (trace.vo1[272] - trace.vo1[16]) / 256, abs=1e-12)


def test_mean_sign_follows_the_input():
    positive = model.simulate(IDEAL, constant(0.5, 272), seed=1)[16:272]
    negative = model.simulate(IDEAL, constant(-0.5, 272), seed=1)[16:272]
    assert np.mean(dcmean.level(np.array(positive))) == pytest.approx(0.5, abs=0.005)
    assert np.mean(dcmean.level(np.array(negative))) == pytest.approx(-0.5, abs=0.005)


def test_offset_shifts_the_mean_by_itself():
    for offset in (0.01, -0.01):
        codes = model.simulate(varied(ota1_offset=offset), constant(0.0, 4112), seed=1)[16:]
        assert np.mean(dcmean.level(np.array(codes))) == pytest.approx(offset, abs=0.001)
    codes = model.simulate(varied(injection=-0.02), constant(0.1, 4112), seed=1)[16:]
    assert np.mean(dcmean.level(np.array(codes))) == pytest.approx(0.08, abs=0.001)


# ----------------------------------------------------------------------------
# SNDR of the loop
# ----------------------------------------------------------------------------

def textbook_sqnr_db(amplitude, osr=64):
    return 10 * math.log10((amplitude ** 2 / 2) / ((LSB ** 2 / 12) * math.pi ** 4 / (5 * osr ** 5)))


def test_ideal_loop_meets_the_textbook_sqnr():
    textbook = textbook_sqnr_db(10 ** (-3 / 20))
    assert textbook == pytest.approx(93.1, abs=0.05)
    assert model.sine_sndr_db(IDEAL, seed=1) == pytest.approx(textbook, abs=3.0)
    assert model.sine_sndr_db(IDEAL, seed=1, window="blackman-harris") == pytest.approx(textbook, abs=3.0)


def test_sndr_follows_the_input_level():
    quiet = model.sine_sndr_db(IDEAL, seed=1, dbfs=-23.0)
    assert quiet == pytest.approx(textbook_sqnr_db(10 ** (-23 / 20)), abs=3.0)


def test_white_noise_adds_its_in_band_share():
    # sigma^2 / OSR of each white source falls in the band
    signal = 10 ** (-3 / 10) / 2
    quantization = signal / 10 ** (model.sine_sndr_db(IDEAL, seed=1) / 10)
    noisy = varied(ktc_noise=80e-6, ota1_noise=60e-6)
    expected = 10 * math.log10(signal / (quantization + (80e-6 ** 2 + 60e-6 ** 2) / 64))
    assert model.sine_sndr_db(noisy, seed=1) == pytest.approx(expected, abs=1.0)


def test_seed_repeats_and_changes_the_noise():
    noisy = varied(ktc_noise=1e-3, ota1_noise=5e-4, ota1_flicker=1e-4)
    inputs = constant(0.1, 600)
    assert model.simulate(noisy, inputs, 5) == model.simulate(noisy, inputs, 5)
    assert model.simulate(noisy, inputs, 5) != model.simulate(noisy, inputs, 6)


# ----------------------------------------------------------------------------
# Noise draws
# ----------------------------------------------------------------------------

def test_white_draws():
    errors = model.input_errors(varied(ktc_noise=30e-6, ota1_noise=40e-6, ota1_offset=1e-3), 65536, seed=2)
    assert errors.mean() == pytest.approx(1e-3, abs=1e-6)
    assert errors.std() == pytest.approx(50e-6, rel=0.02)


def test_flicker_leaves_the_white_draws_alone():
    white = model.input_errors(varied(ktc_noise=30e-6), 1000, seed=2)
    both = model.input_errors(varied(ktc_noise=30e-6, ota1_flicker=1e-9), 1000, seed=2)
    assert both == pytest.approx(white, abs=1e-8)


def band_power(record, low, high):
    length = record.size
    frequency = np.fft.rfftfreq(length, 1 / model.SAMPLE_RATE)
    power = 2 * np.abs(np.fft.rfft(record)) ** 2 / length ** 2
    return power[(frequency >= low) & (frequency <= high)].sum()


@pytest.mark.parametrize("seed", [1, 2])
def test_flicker_rms_and_slope(seed):
    length = 1 << 21
    record = model.flicker_noise(20e-6, length, np.random.default_rng(seed))
    assert math.sqrt(band_power(record, 10.0, 125e3)) == pytest.approx(20e-6, rel=0.2)
    # equal power in every decade
    ratio = band_power(record, 1e2, 1e3) / band_power(record, 1e4, 1e5)
    assert 0.6 < ratio < 1.6


def test_flicker_of_a_short_record():
    record = model.flicker_noise(20e-6, 1000, np.random.default_rng(1))
    assert record.size == 1000 and np.all(np.isfinite(record)) and np.any(record != 0)
    assert not np.any(model.flicker_noise(0.0, 1000, np.random.default_rng(1)))


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("inputs", [
    [0.1, 0.2, float("nan"), 0.1],
    [0.1, None, 0.1, 0.1],
    [0.1, 0.2],
    [],
    [[0.1, 0.2], [0.1, 0.2]],
    [0.1, float("inf"), 0.1],
    ["0.1", "0.2", "0.3"],
])
def test_garbled_inputs_raise(inputs):
    with pytest.raises(ValueError):
        model.simulate(IDEAL, inputs, seed=1)


def test_garbled_reset_or_seed_raises():
    with pytest.raises(ValueError):
        model.simulate(IDEAL, constant(0.1, 10), seed=1, reset_periods=-1)
    with pytest.raises(ValueError):
        model.simulate(IDEAL, constant(0.1, 10), seed=1, reset_periods=1.5)
    with pytest.raises(ValueError):
        model.simulate(IDEAL, constant(0.1, 10), seed=None)


def test_model_codes_pass_the_code_checks():
    codes = model.simulate(IDEAL, spectrum.sine_input(2048, 5, 2048, dbfs=0.0), seed=1)
    assert min(codes) == 0 and max(codes) == 7
    spectrum.checked_levels(codes)
    with pytest.raises(ValueError):
        spectrum.checked_levels(codes[:-1] + [8])
    with pytest.raises(ValueError):
        spectrum.sndr_db(spectrum.checked_levels(codes[:1000]), 5, 8)


# ----------------------------------------------------------------------------
# DC means and flash variants
# ----------------------------------------------------------------------------

def test_dc_mean_counts_the_bench_periods():
    parameters = model.LoopParameters.ideal()
    codes = model.simulate(parameters, [0.3] * 272, 0)[16:]
    assert model.dc_mean(parameters, 0.3, 0) == pytest.approx(float(np.mean(dcmean.level(np.array(codes)))))
    assert model.dc_mean(parameters, -0.3, 0) == pytest.approx(-model.dc_mean(parameters, 0.3, 0), abs=1e-3)


def test_worst_dc_error_in_both_orders():
    parameters = dataclasses.replace(model.LoopParameters.ideal(), ota1_offset=4e-3)
    inputs = [0.0, 0.21, -0.37]
    errors = {value: abs(model.dc_mean(parameters, value, 0) - value) for value in inputs}
    worst = max(errors, key=errors.get)
    assert len(set(round(error, 9) for error in errors.values())) == 3
    assert model.worst_dc_error(parameters, inputs, 0) == (pytest.approx(errors[worst]), worst)
    assert model.worst_dc_error(parameters, inputs[::-1], 0) == (pytest.approx(errors[worst]), worst)
    with pytest.raises(ValueError):
        model.worst_dc_error(parameters, [], 0)


def test_flash_variants_replace_only_their_own_fields():
    measured = dataclasses.replace(model.LoopParameters.ideal(), threshold_scale=1.3,
                                   latch_offsets=(0.01, -0.02, 0.0, 0.03, 0.0, 0.0, -0.01), ota1_gain=500.0)
    variants = model.flash_variants(measured)
    assert variants["measured"] is measured
    assert variants["ideal_thresholds"].threshold_scale == 1.0
    assert variants["ideal_thresholds"].latch_offsets == measured.latch_offsets
    assert variants["ideal_offsets"].threshold_scale == 1.3
    assert variants["ideal_offsets"].latch_offsets == (0.0,) * 7
    assert variants["ideal_flash"] == dataclasses.replace(measured, threshold_scale=1.0, latch_offsets=(0.0,) * 7)
    assert all(variant.ota1_gain == 500.0 for variant in variants.values())


def test_shared_input_errors_give_the_same_codes():
    parameters = dataclasses.replace(model.LoopParameters.ideal(), ktc_noise=2e-3, ota1_flicker=1e-3)
    errors = model.input_errors(parameters, 300, 5)
    inputs = [0.27] * 300
    assert model.simulate(parameters, inputs, 5, errors=errors) == model.simulate(parameters, inputs, 5)
    assert model.simulate(parameters, inputs, 5, errors=errors) != model.simulate(parameters, inputs, 6)
    with pytest.raises(ValueError):
        model.simulate(parameters, inputs, 5, errors=errors[:-1])
