# ============================================================================
# blocks.py    block simulations behind the behavioural model
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dcmean, ngspice, noise
from .waveforms import WaveformError, falling_edges, finite, read_wrdata, rising_edges, sample

INTEGRATORS_DECK = ngspice.ROOT / "benches" / "model_integrators.sp"
FLASH_DECK = ngspice.ROOT / "benches" / "model_flash.sp"

PERIOD = 62.5e-9
UNITS = 7
COMMON_MODE_LIMIT = 0.05

# Instants inside a period of both decks
HOLD_AT = 25e-9            # late in P1, the integrators hold their outputs
SETTLED_AT = 61.4e-9       # end of P2, before P2E starts to fall at 61.59 ns
SELECTION_AT = 40e-9       # SEL steady in P2
DECISION_AT = 33.5e-9       # latches decided, before P2 rises and the inputs move
BEFORE_STROBE = 0.1e-9
FLASH_SWEEPS = 15         # one period above D6, then seven down and seven up
FLASH_CALIBRATION = 4     # then Vo1 and Vo2 alone, each at both signs, for the adder gains

# Settling fit: the exponential tail lies between these fractions of the step
TAIL_FROM = 0.1
TAIL_TO = 2e-3
TAIL_POINTS = 5

# Parasitic fit: from this long after the DAC switched, where the output is
# within this fraction of the step from its final value
FEEDBACK_DELAY = 1e-9
FEEDBACK_FROM = 0.2

# A threshold after a 0 and one after a 1 give a hysteresis figure only when
# both brackets are this narrow
HYSTERESIS_BRACKET = 40e-3


class BlockError(ValueError):
    """A block measurement that cannot give its figure."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_text(deck, header, netlist, replace=None):
    """The deck under the header and netlist, without its own cell includes.

    The netlist holds the cells that signoff judges (schematic or layout,
    with the sample's mismatch), so the deck's includes of circuits/ go.
    """
    body = ngspice.deck_body(deck, replace)
    body = "\n".join(line for line in body.split("\n")
                     if not re.match(r"(?i)^\s*\.include\s+\S*/circuits/\S+\.sp\s*$", line))
    return "\n".join([Path(deck).stem, f".include {header}", f".include {netlist}", body, ".end", ""])


# ----------------------------------------------------------------------------
# Period samples
# ----------------------------------------------------------------------------

def differential(wave, positive, negative):
    for name in (positive, negative):
        if name not in wave:
            raise WaveformError(f"the waveform file holds no {name}")
    return wave[positive] - wave[negative]


def selections(wave, periods, vdd):
    """Units selected in the P2 of each period, as rows of 0 and 1."""
    rows = []
    for period in periods:
        row = []
        for unit in range(UNITS):
            level = float(sample(wave["time"], wave[f"sel{unit}"], [period * PERIOD + SELECTION_AT])[0])
            if 0.3 * vdd < level < 0.7 * vdd:
                raise WaveformError(f"SEL{unit} is between levels in period {period}")
            row.append(int(level > vdd / 2))
        rows.append(row)
    return np.array(rows)


# ----------------------------------------------------------------------------
# Integrator fits
# ----------------------------------------------------------------------------

def capacitance_ratios(values):
    """Unit ratios (mean of both sides over Ci1) from the printed capacitances.

    values holds unit_p0 .. unit_p6, unit_n0 .. unit_n6, integ_p0 .. integ_p13
    and integ_n0 .. integ_n13 in farads.
    """
    names = ([f"unit_{side}{unit}" for side in "pn" for unit in range(UNITS)]
             + [f"integ_{side}{unit}" for side in "pn" for unit in range(2 * UNITS)])
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"the run printed no {', '.join(missing[:3])}")
    for name in names:
        if not (math.isfinite(values[name]) and 10e-15 < values[name] < 1e-12):
            raise BlockError(f"{name} = {values[name]:.4g} F is not a unit capacitor")
    integrating = [sum(values[f"integ_{side}{unit}"] for unit in range(2 * UNITS)) for side in "pn"]
    return np.array([(values[f"unit_p{unit}"] / integrating[0] + values[f"unit_n{unit}"] / integrating[1]) / 2
                     for unit in range(UNITS)])


@dataclass
class StepFit:
    gain: float          # output step per volt of input less DAC level, all units
    constant: float      # output step that no unit explains, V
    leak: float          # output step per volt of held output
    residual: float      # rms of the misfit, V
    freedom: int         # equations less unknowns


def fit_dac_steps(held, selected, weights, vref):
    """Gain, constant and leak of the first integrator's steps at zero input.

    held[n] is the output held in P1 of period n, and selected[n] the units
    selected in its P2. weights are the units' shares of the DAC (summing to
    1), so the step held[n + 1] - held[n] is fitted by
    gain sum_k w_k (0 - s_k vref) + constant + leak held[n], with s_k = +1 for
    a selected unit and -1 for one that is not.
    """
    held = np.asarray(held, float)
    selected = np.asarray(selected)
    weights = np.asarray(weights, float)
    if held.ndim != 1 or selected.ndim != 2 or selected.shape != (held.size - 1, UNITS):
        raise BlockError("need one held output more than selection rows of seven units")
    if weights.shape != (UNITS,) or not np.all(weights > 0) or abs(weights.sum() - 1) > 1e-9:
        raise BlockError("the unit weights must be seven positive shares of one")
    if not np.all(np.isfinite(held)) or not np.all(np.isin(selected, (0, 1))):
        raise BlockError("the held outputs must be finite and the selections 0 or 1")
    levels = -((2 * selected - 1) @ weights) * vref
    design = np.column_stack([levels, np.ones(levels.size), held[:-1]])
    steps = np.diff(held)
    freedom = steps.size - 3
    if freedom < 1 or np.linalg.matrix_rank(design) < 3:
        raise BlockError("the selections and levels do not determine the gain, constant and leak")
    solution = np.linalg.lstsq(design, steps, rcond=None)[0]
    residual = float(np.sqrt(np.sum((steps - design @ solution) ** 2) / freedom))
    return StepFit(float(solution[0]), float(solution[1]), float(solution[2]), residual, freedom)


@dataclass
class InputStepFit:
    coefficient: float   # output step per volt of held input
    constant: float      # V
    leak: float          # output step per volt of held output
    residual: float      # V
    freedom: int


def fit_input_steps(held_input, held_output):
    """Steps of the second integrator against its held input and output."""
    held_input = np.asarray(held_input, float)
    held_output = np.asarray(held_output, float)
    if held_input.shape != held_output.shape or held_output.ndim != 1:
        raise BlockError("the held input and output must be equal vectors")
    if not (np.all(np.isfinite(held_input)) and np.all(np.isfinite(held_output))):
        raise BlockError("the held input and output must be finite")
    design = np.column_stack([held_input[:-1], np.ones(held_output.size - 1), held_output[:-1]])
    steps = np.diff(held_output)
    freedom = len(steps) - 3
    if freedom < 1 or np.linalg.matrix_rank(design) < 3:
        raise BlockError("the held values do not determine the coefficient, constant and leak")
    solution = np.linalg.lstsq(design, steps, rcond=None)[0]
    residual = float(np.sqrt(np.sum((steps - design @ solution) ** 2) / freedom))
    return InputStepFit(float(solution[0]), float(solution[1]), float(solution[2]), residual, freedom)


def amplifier_gain(outputs, summing):
    """DC gain and input offset from the settled summing node against the output.

    The summing node of the output's side drives the inverting input, so the
    differential summing node is offset - Vo / A.
    """
    outputs = np.asarray(outputs, float)
    summing = np.asarray(summing, float)
    if outputs.shape != summing.shape or outputs.size < 3:
        raise BlockError("need three or more settled periods of output and summing node")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(summing))):
        raise BlockError("the settled values must be finite")
    if np.ptp(outputs) < 0.1:
        raise BlockError("the output must span 0.1 V or more for a gain")
    slope, offset = np.polyfit(outputs, summing, 1)
    if not slope < 0:
        raise BlockError(f"the summing node follows the output with slope {slope:.3g}, not against it")
    return -1 / slope, float(offset)


def closed_loop_ratio(coefficient, summed_ratio, parasitic, gain):
    """Capacitance ratio that a settled step coefficient stands for.

    From the charge at the summing node, the held output moves by
    ratio / (1 + (1 + sum of ratios + parasitic ratio) / A) per volt.
    """
    return coefficient * (1 + (1 + summed_ratio + parasitic) / gain)


def leak_gain(leak, summed_ratio, parasitic):
    """Gain that a leak of the held output stands for.

    leak = -(S / A) / (1 + (1 + S + p) / A), so A = -S / leak - (1 + S + p).
    """
    if not leak < 0:
        raise BlockError(f"the held output grows by {leak:.3g} of itself each period")
    return -summed_ratio / leak - (1 + summed_ratio + parasitic)


def parasitic_ratio(time, output, summing, top, bottom, sampling_ratio, start, stop):
    """Summing-node parasitic over Ci from the charge at the summing node.

    While the integrator settles, Ci (Vs - Vo) + Cs (Vt - Vb) + Cp Vs holds
    its charge, with Vs the summing node, Vt the sampling capacitors' top
    plates behind their P2 gate and Vb their bottom plates, all differential.
    The changes from the final values then give
    dVo - (Cs / Ci) (dVt - dVb) - dVs = (Cp / Ci) dVs, fitted over the
    samples from start to stop where the output lies within FEEDBACK_FROM of
    the step from its final value. The plates are measured, so neither the
    switches' resistance nor the reference's droop enters.
    """
    arrays = [np.asarray(values, float) for values in (time, output, summing, top, bottom)]
    if len({values.shape for values in arrays}) != 1 or arrays[0].ndim != 1:
        raise BlockError("time and the four nodes must be equal vectors")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise BlockError("every sample must be finite")
    time, output, summing, top, bottom = arrays
    if not time[0] <= start < stop <= time[-1]:
        raise BlockError("the window lies outside the record")
    final = [float(np.interp(stop, time, values)) for values in (output, summing, top, bottom)]
    initial = float(np.interp(start, time, output))
    near = ((time >= start) & (time <= stop)
            & (np.abs(output - final[0]) <= FEEDBACK_FROM * max(abs(final[0] - initial), 1e-3)))
    if np.count_nonzero(near) < TAIL_POINTS:
        raise BlockError("too few settling samples for the parasitic capacitance")
    changes = [values[near] - level for values, level in zip((output, summing, top, bottom), final)]
    target = changes[0] - sampling_ratio * (changes[2] - changes[3]) - changes[1]
    if np.ptp(changes[1]) <= 0:
        raise BlockError("the summing node does not move in the window")
    ratio = float(np.sum(target * changes[1]) / np.sum(changes[1] ** 2))
    if not 0 <= ratio < 2:
        raise BlockError(f"a parasitic of {ratio:.3g} times Ci is not a summing node's")
    return ratio


@dataclass
class Settling:
    step: float          # final less initial output, V
    tau: float           # time constant of the exponential tail, s
    slew: float          # slew rate that puts the tail where it is, V/s
    points: int          # samples in the tail fit


def slew_for_tail(step, tau, extrapolated):
    """Slew rate that makes slewing then settling end on the measured tail.

    The output slews for t0 = |d| / slew - tau and then keeps slew tau
    exp(-(t - t0) / tau), so the tail extrapolated back to the switching
    instant is K = slew tau exp(t0 / tau). With x = |d| / (slew tau) that is
    K / |d| = exp(x - 1) / x, solved for x >= 1. A tail that reaches back to
    the step or below it (K <= |d|) is linear settling, which leaves the slew
    rate unknown.
    """
    magnitude = abs(step)
    if not (magnitude > 0 and tau > 0 and extrapolated > 0):
        raise BlockError("the step, the time constant and the tail must be positive")
    ratio = extrapolated / magnitude
    if ratio <= 1 + 1e-9:
        raise BlockError(f"the tail extrapolates to {ratio:.3f} of the step, so the step did not slew")
    low, high = 1.0, 2.0
    while math.exp(high - 1) / high < ratio:
        high *= 2
        if high > 1e4:
            raise BlockError("the tail lies too far above the step")
    for _ in range(200):
        middle = (low + high) / 2
        if math.exp(middle - 1) / middle < ratio:
            low = middle
        else:
            high = middle
    return magnitude / ((low + high) / 2 * tau)


def settling(time, output, initial, start, stop, linear_ok=False):
    """Time constant and slew rate of a step from the switching instant start.

    initial is the output held before the step and the final value the
    output at stop. The tail is every sample after the last one that lay
    TAIL_FROM of the step or more away from it, down to TAIL_TO of the step,
    all on the side the output came from. A step that settles linearly
    leaves the slew rate unknown and fails, unless linear_ok, which gives
    |step| / tau, the least slew rate at which the model's law keeps this
    step linear.
    """
    time = np.asarray(time, float)
    output = np.asarray(output, float)
    if time.shape != output.shape or time.ndim != 1 or time.size < 2:
        raise BlockError("time and output must be equal vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))) or np.any(np.diff(time) <= 0):
        raise BlockError("time must increase and every value be finite")
    if not time[0] <= start < stop <= time[-1]:
        raise BlockError("the settling window lies outside the record")
    final = float(np.interp(stop, time, output))
    step = final - finite(initial, "the initial output")
    if abs(step) < 1e-3:
        raise BlockError(f"a step of {step * 1e3:.3f} mV is too small to settle")
    inside = (time >= start) & (time <= stop)
    error = (final - output) * np.sign(step)
    far = np.nonzero(inside & (error >= TAIL_FROM * abs(step)))[0]
    if far.size == 0:
        raise BlockError("the output never lay a tenth of the step from its final value")
    tail = inside & (np.arange(time.size) > far[-1]) & (error >= TAIL_TO * abs(step))
    if np.count_nonzero(tail) < TAIL_POINTS:
        raise BlockError("too few samples in the exponential tail")
    slope, intercept = np.polyfit(time[tail] - start, np.log(error[tail]), 1)
    if not slope < 0:
        raise BlockError("the tail does not decay")
    tau = -1 / slope
    if linear_ok and math.exp(intercept) <= abs(step) * (1 + 1e-9):
        return Settling(step, tau, abs(step) / tau, int(np.count_nonzero(tail)))
    return Settling(step, tau, slew_for_tail(step, tau, math.exp(intercept)), int(np.count_nonzero(tail)))


def crossing(time, values, after, before, falling):
    """First crossing of the midpoint between the levels at after and before."""
    low, high = (float(np.interp(instant, time, values)) for instant in (after, before))
    level = (low + high) / 2
    if abs(high - low) < 1e-3:
        raise BlockError("the node does not move in the window")
    edges = falling_edges(time, values, level) if falling else rising_edges(time, values, level)
    edges = [edge for edge in edges if after <= edge <= before]
    if not edges:
        raise BlockError("no crossing in the window")
    return edges[0]


# ----------------------------------------------------------------------------
# Flash fits
# ----------------------------------------------------------------------------

def ideal_thresholds(vref):
    return np.array([(2 * latch - 6) / UNITS * vref for latch in range(UNITS)])


def adder_gains(inputs, first, second, sums):
    """Adder gain g and the weights of Vo1 and Vo2 against Vin.

    sum = g (Vin + k1 Vo1 + k2 Vo2) + offset, fitted over every period.
    Returns (g, k1, k2, offset, residual).
    """
    columns = [np.asarray(values, float) for values in (inputs, first, second, sums)]
    if len({values.shape for values in columns}) != 1 or columns[0].ndim != 1:
        raise BlockError("the inputs and sums must be equal vectors")
    if not all(np.all(np.isfinite(values)) for values in columns):
        raise BlockError("the inputs and sums must be finite")
    design = np.column_stack(columns[:3] + [np.ones(columns[0].size)])
    if columns[0].size < 6 or np.linalg.matrix_rank(design) < 4:
        raise BlockError("the periods do not step Vin, Vo1 and Vo2 apart")
    solution = np.linalg.lstsq(design, columns[3], rcond=None)[0]
    residual = float(np.sqrt(np.mean((columns[3] - design @ solution) ** 2)))
    gain = solution[0]
    if not gain > 0:
        raise BlockError(f"the adder gain is {gain:.3g}")
    return float(gain), float(solution[1] / gain), float(solution[2] / gain), float(solution[3]), residual


@dataclass
class Threshold:
    value: float         # loop units, V
    width: float         # range of split points that the decisions leave, V
    wrong: int           # search decisions on the wrong side of the split
    below: tuple         # (highest 0, lowest 1) after a decision of 0, None where missing
    above: tuple         # the same after a decision of 1
    sticky: bool         # a sweep decision repeated the previous one across the threshold


def bracket(values, decisions):
    """(highest value decided 0, lowest value decided 1), None where missing."""
    values = np.asarray(values, float)
    decisions = np.asarray(decisions)
    zeros, ones = values[decisions == 0], values[decisions == 1]
    return (float(zeros.max()) if zeros.size else None, float(ones.min()) if ones.size else None)


def latch_thresholds(values, previous, decisions, searched):
    """Threshold of every latch from every period's loop value and decisions.

    previous and decisions hold the seven decisions before and after each
    period, and searched marks the periods of the bisection. Each threshold is
    the middle of the range of split points that leave the fewest of those
    decisions on the wrong side. The decisions of every period that followed
    a 0 and a 1 of the same latch are bracketed apart, and the sweeps after
    the bisection test each latch just below its threshold after a 1 and just
    above it after a 0, so that a threshold that moves with the previous
    decision shows.
    """
    values = np.asarray(values, float)
    previous = np.asarray(previous)
    decisions = np.asarray(decisions)
    searched = np.asarray(searched, bool)
    if previous.shape != decisions.shape or decisions.shape != (values.size, UNITS) or searched.shape != values.shape:
        raise BlockError("need seven previous and seven present decisions and a search mark for every period")
    if not np.all(np.isin(decisions, (0, 1))) or not np.all(np.isin(previous, (0, 1))):
        raise BlockError("the decisions must be 0 or 1")
    splits = dcmean.latch_thresholds(values[searched], [list(row) for row in decisions[searched]])
    found = []
    for latch, split in enumerate(splits):
        if split is None or not all(math.isfinite(bound) for bound in split[:2]):
            raise BlockError(f"latch {latch} was not seen on both sides of its threshold")
        low, high, wrong = split
        value = (low + high) / 2
        own = decisions[:, latch]
        states = [bracket(values[previous[:, latch] == state], own[previous[:, latch] == state]) for state in (0, 1)]
        swept = ~searched
        repeated = swept & (own == previous[:, latch]) & ((values - value) * (2 * own - 1) < 0)
        found.append(Threshold(value, high - low, wrong, states[0], states[1], bool(repeated.any())))
    return found


def hysteresis(threshold):
    """(estimate, width) of the threshold after a 1 less that after a 0, or None.

    Each state needs a decision on both sides, in order, no further apart
    than HYSTERESIS_BRACKET.
    """
    ends = threshold.below + threshold.above
    if any(end is None for end in ends) or not (ends[0] < ends[1] and ends[2] < ends[3]):
        return None
    if max(ends[1] - ends[0], ends[3] - ends[2]) > HYSTERESIS_BRACKET:
        return None
    return (ends[2] + ends[3] - ends[0] - ends[1]) / 2, (ends[1] - ends[0] + ends[3] - ends[2]) / 2


def threshold_split(thresholds, vref):
    """Least-squares scale of the thresholds against ideal, and the rest."""
    thresholds = np.asarray(thresholds, float)
    if thresholds.shape != (UNITS,) or not np.all(np.isfinite(thresholds)):
        raise BlockError("need seven finite thresholds")
    if np.any(np.diff(thresholds) <= 0):
        raise BlockError("the thresholds do not rise from D0 to D6")
    ideal = ideal_thresholds(vref)
    scale = float(np.sum(thresholds * ideal) / np.sum(ideal ** 2))
    return scale, thresholds - scale * ideal


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def check_common_mode(name, value, target):
    finite(value, name)
    if abs(value - target) > COMMON_MODE_LIMIT:
        raise BlockError(f"{name} = {value:.4f} V, more than 50 mV from {target:.3f} V")


def common_mode(wave, positive, negative, instant):
    return float(sample(wave["time"], (wave[positive] + wave[negative]) / 2, [instant])[0])


def integrators(wave, capacitances, vdd, vin_cm, full_scale):
    """Parameters of both integrators from the run of benches/model_integrators.sp.

    capacitances holds the unit and integrating capacitors that the run
    printed, and full_scale is the period of the full-scale steps.
    """
    time = wave["time"]
    last = int((time[-1] - HOLD_AT) // PERIOD)
    if last < full_scale + 1:
        raise WaveformError("the integrator record ends before the full-scale step")
    periods = np.arange(1, last + 1)
    output1 = differential(wave, "o1p", "o1n")
    output2 = differential(wave, "o2p", "o2n")
    summing1 = differential(wave, "xint1.sump", "xint1.sumn")
    summing2 = differential(wave, "xint2.sump", "xint2.sumn")

    held1 = sample(time, output1, periods * PERIOD + HOLD_AT)
    held2 = sample(time, output2, periods * PERIOD + HOLD_AT)
    settled = periods[:-1] * PERIOD + SETTLED_AT
    chosen = selections(wave, periods[:-1], vdd)
    pins = float(np.mean(sample(time, differential(wave, "vrefp", "vrefn"), settled)))

    # Operating points at the end of the run
    end = settled[-1]
    vcm = float(sample(time, wave["vcm"], [end])[0])
    vcmi = float(sample(time, wave["vcmi"], [end])[0])
    check_common_mode("integrator 1 output common mode", common_mode(wave, "o1p", "o1n", end), vcm)
    check_common_mode("integrator 2 output common mode", common_mode(wave, "o2p", "o2n", end), vcm)
    check_common_mode("integrator 1 summing node common mode",
                      common_mode(wave, "xint1.sump", "xint1.sumn", end), vcmi + 0.9 - vin_cm)
    check_common_mode("integrator 2 summing node common mode",
                      common_mode(wave, "xint2.sump", "xint2.sumn", end), vcmi)

    # Gains and offsets from the settled summing nodes
    gain1, offset1 = amplifier_gain(sample(time, output1, settled), sample(time, summing1, settled))
    gain2, offset2 = amplifier_gain(sample(time, output2, settled), sample(time, summing2, settled))

    # Full-scale steps
    base = full_scale * PERIOD
    if chosen[full_scale - 1].any():
        raise WaveformError(f"period {full_scale} selects a unit, so it is no full-scale step")
    switched1 = crossing(time, wave["xint1.xdac.bp0"], base + 25e-9, base + 45e-9, falling=True)
    rising = sample(time, wave["xint2.botp"], [base + 25e-9])[0] < sample(time, wave["vcm"], [base + 25e-9])[0]
    switched2 = crossing(time, wave["xint2.botp"], base + 25e-9, base + 45e-9, falling=not rising)
    closing = [edge for edge in falling_edges(time, wave["p2e"], vdd / 2) if base + 45e-9 < edge < base + PERIOD]
    if not closing:
        raise WaveformError(f"P2E does not fall in period {full_scale}")
    stop = base + SETTLED_AT
    index = full_scale - 1
    step1 = settling(time, output1, held1[index], switched1, stop, linear_ok=True)
    step2 = settling(time, output2, held2[index], switched2, stop, linear_ok=True)

    # First integrator: capacitor ratios, parasitic, and the steps against them
    ratios = capacitance_ratios(capacitances)
    summed = float(ratios.sum())
    parasitic1 = parasitic_ratio(time, output1, summing1, differential(wave, "xint1.topp", "xint1.topn"),
                                 differential(wave, "xint1.xdac.bp0", "xint1.xdac.bn0"), summed,
                                 switched1 + FEEDBACK_DELAY, stop)
    steps1 = fit_dac_steps(held1, chosen, ratios / summed, pins)
    closed1 = 1 + (1 + summed + parasitic1) / gain1
    total_error = steps1.constant / steps1.gain

    # Second integrator: Cs2 / Ci2 from its steps, corrected for the gain
    steps2 = fit_input_steps(held1, held2)
    sampling2 = steps2.coefficient
    for _ in range(3):
        parasitic2 = parasitic_ratio(time, output2, summing2, differential(wave, "xint2.topp", "xint2.topn"),
                                     differential(wave, "xint2.botp", "xint2.botn"), sampling2,
                                     switched2 + FEEDBACK_DELAY, stop)
        sampling2 = closed_loop_ratio(steps2.coefficient, sampling2, parasitic2, gain2)

    parameters = {
        "unit_ratio": tuple(float(value) for value in ratios),
        "cp1_ratio": float(parasitic1),
        "ota1_gain": float(gain1),
        "tau1": step1.tau,
        "slew1": step1.slew,
        "settle1": float(closing[0] - switched1),
        "ota1_offset": float(offset1),
        "injection": float(total_error - offset1),
        "cs2_ratio": float(sampling2),
        "cp2_ratio": float(parasitic2),
        "ota2_gain": float(gain2),
        "tau2": step2.tau,
        "slew2": step2.slew,
        "settle2": float(closing[0] - switched2),
    }
    extras = {
        "dac_gain_error_pct": (steps1.gain * closed1 / summed - 1) * 100,
        "step_fit_residual_uv": steps1.residual * 1e6,
        "ota1_gain_steps": leak_gain(steps1.leak, summed, parasitic1),
        "ota2_gain_steps": leak_gain(steps2.leak, sampling2, parasitic2),
        "integrator2_fit_residual_uv": steps2.residual * 1e6,
        "integrator2_offset_uv": steps2.constant / steps2.coefficient * 1e6,
        "ota2_offset_uv": offset2 * 1e6,
        "step1_v": step1.step,
        "step2_v": step2.step,
        "tail_points1": step1.points,
        "tail_points2": step2.points,
        "vref_integrator_v": pins,
        "output1_cm_v": common_mode(wave, "o1p", "o1n", end),
        "output2_cm_v": common_mode(wave, "o2p", "o2n", end),
        "summing1_cm_v": common_mode(wave, "xint1.sump", "xint1.sumn", end),
    }
    return parameters, extras


def flash(wave, vdd, sweeps=FLASH_SWEEPS):
    """Adder gains, thresholds and references from the run of benches/model_flash.sp."""
    time = wave["time"]
    strobes = [edge for edge in rising_edges(time, wave["v(strobe)"], vdd / 2) if edge > PERIOD]
    if len(strobes) < 10:
        raise WaveformError("the flash record holds fewer than ten strobes")
    periods = [int(edge // PERIOD) for edge in strobes]
    periods = [period for period in periods if period * PERIOD + DECISION_AT <= time[-1]]
    instants = np.array([strobes[index] for index in range(len(periods))]) - BEFORE_STROBE

    inputs = sample(time, differential(wave, "v(vinp)", "v(vinn)"), instants)
    first = sample(time, differential(wave, "v(v1p)", "v(v1n)"), instants)
    second = sample(time, differential(wave, "v(v2p)", "v(v2n)"), instants)
    sums = sample(time, differential(wave, "v(sump)", "v(sumn)"), instants)
    common = sample(time, (wave["v(sump)"] + wave["v(sumn)"]) / 2, instants)
    vcm = sample(time, wave["v(vcm)"], instants)
    for index, period in enumerate(periods):
        check_common_mode(f"sum common mode of period {period}", float(common[index]), float(vcm[index]))
    check_common_mode("VCM", float(np.mean(vcm)), 0.9)

    decisions = []
    for period in periods:
        row = []
        for latch in range(UNITS):
            level = float(sample(time, wave[f"v(d{latch})"], [period * PERIOD + DECISION_AT])[0])
            if 0.3 * vdd < level < 0.7 * vdd:
                raise WaveformError(f"D{latch} is between levels in period {period}")
            row.append(int(level > vdd / 2))
        decisions.append(row)
    decisions = np.array(decisions)
    if periods[0] != 1 or np.any(np.diff(periods) != 1):
        raise WaveformError("the strobes do not fall one in every period from period 1")
    previous = np.vstack([np.zeros(UNITS, int), decisions[:-1]])

    gain, weight1, weight2, offset, residual = adder_gains(inputs, first, second, sums)
    values = inputs + weight1 * first + weight2 * second
    numbers = np.array(periods)
    if numbers.size < UNITS + sweeps + FLASH_CALIBRATION:
        raise WaveformError(f"the flash run ended after {numbers.size} periods, before its calibration")
    stepped = (np.abs(first) > 1e-3) | (np.abs(second) > 1e-3)
    if np.any(stepped[:-FLASH_CALIBRATION]) or not np.all(stepped[-FLASH_CALIBRATION:]):
        raise WaveformError("Vo1 and Vo2 must step in the last four periods and only there")
    used = numbers <= numbers[-1] - FLASH_CALIBRATION
    searched = numbers[used] <= numbers[-1] - FLASH_CALIBRATION - sweeps
    thresholds = latch_thresholds(values[used], previous[used], decisions[used], searched)
    pins = float(np.mean(sample(time, differential(wave, "v(vrefp)", "v(vrefn)"),
                                np.arange(1, periods[-1] + 1) * PERIOD)))
    scale, offsets = threshold_split([item.value for item in thresholds], pins)
    parameters = {
        "vref": pins,
        "adder_gains": (1.0, weight1, weight2),
        "threshold_scale": scale,
        "latch_offsets": tuple(float(value) for value in offsets),
    }
    extras = {
        "adder_g": gain,
        "adder_offset_mv": offset / gain * 1e3,
        "adder_residual_uv": residual * 1e6,
        "flash_periods": len(periods),
        "sum_cm_v": float(np.mean(common)),
        "vcm_v": float(np.mean(vcm)),
    }
    for latch, item in enumerate(thresholds):
        extras[f"threshold_{latch}"] = item.value
        extras[f"threshold_width_{latch}_mv"] = item.width * 1e3
        extras[f"threshold_wrong_{latch}"] = item.wrong
        shift = hysteresis(item)
        if shift is not None:
            extras[f"hysteresis_{latch}_mv"] = shift[0] * 1e3
            extras[f"hysteresis_width_{latch}_mv"] = shift[1] * 1e3
        if sweeps:
            extras[f"sticky_{latch}"] = int(item.sticky)
        extras[f"state_brackets_{latch}"] = item.below + item.above
    return parameters, extras


def noise_terms(header, netlist, folder, temp, vin_cm):
    """The three per-sample noise figures of the model from the OTA1 noise run."""
    terms = noise.ota1_terms(header, netlist, folder, temp, vin_cm)
    parameters = {
        "ktc_noise": math.sqrt(terms.ktc * noise.OSR),
        "ota1_noise": math.sqrt(terms.white * noise.OSR),
        "ota1_flicker": math.sqrt(terms.flicker),
    }
    return parameters, terms.cpu


def measure(header, netlist, folder, vdd, temp, vin_cm=0.9, memory=False):
    """Every parameter of the model at one corner and sample.

    Returns (parameters, extras, cpu), where parameters holds the model's
    fields, extras the figures behind them and cpu the CPU seconds of each
    simulation. memory adds the flash sweeps that test each latch just
    beyond its threshold after the other decision, which the parameters do
    not use.
    """
    folder = Path(folder)
    cpu = {}
    text = deck_text(INTEGRATORS_DECK, header, netlist, {"vin_cm": repr(vin_cm)})
    log, cpu["integrators"] = ngspice.run(text, folder, "model_integrators")
    full_scale = int(ngspice.deck_parameter(INTEGRATORS_DECK, "fine_period"))
    parameters, extras = integrators(read_wrdata(folder / "integrators.txt"), ngspice.measures(log),
                                     vdd, vin_cm, full_scale)

    text = deck_text(FLASH_DECK, header, netlist, {"vin_cm": repr(vin_cm), "memory": str(int(memory))})
    _, cpu["flash"] = ngspice.run(text, folder, "model_flash")
    found, more = flash(read_wrdata(folder / "flash.txt"), vdd, FLASH_SWEEPS if memory else 0)
    parameters.update(found)
    extras.update(more)

    found, cpu["noise"] = noise_terms(header, netlist, folder, temp, vin_cm)
    parameters.update(found)

    for name, value in parameters.items():
        for item in (value if isinstance(value, tuple) else (value,)):
            finite(item, name)
    return parameters, extras, cpu
