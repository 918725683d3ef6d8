# ============================================================================
# test_run_cost.py    tests of the short-run cost script
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_cost  # noqa: E402

from macrosigma import periods  # noqa: E402


@pytest.fixture
def models(monkeypatch):
    monkeypatch.setattr(run_cost.flash_offset, "model_lines", lambda corner: [f"* models of {corner}"])


def control(deck):
    return re.search(r"(?ms)^\.control\n(.*?)^\.endc", deck)[1]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_is_shortened_and_writes_the_phases_at_every_point(models):
    deck = run_cost.build_deck("ff_hot", -0.5)
    assert "* models of ff_hot" in deck
    assert re.search(r"(?m)^\.param vdd=1\.9$", deck)
    assert re.search(r"(?m)^\.param dc_input = -0\.5$", deck)
    assert re.search(r"(?m)^\.param settle   = 12$", deck)
    assert re.search(r"(?m)^\.param counted  = 24$", deck)
    steps = control(deck).split("\n")
    assert "set xtrtol=3" in steps
    written = [line.split()[1] for line in steps if line.startswith("wrdata ")]
    assert written == ["analog.txt", "digital.txt"]
    analog = next(line for line in steps if line.startswith("wrdata analog.txt")).lower().split()
    assert set(periods.PHASES) <= set(analog)
    assert deck.rstrip().endswith(".end")


@pytest.mark.parametrize("cut", ["xtrtol", "P1E"])
def test_a_deck_without_its_set_up_or_phases_fails(models, tmp_path, monkeypatch, cut):
    deck = tmp_path / "modulator_dc.sp"
    lines = run_cost.DECK.read_text().split("\n")
    if cut == "xtrtol":
        lines = [line for line in lines if line != "set xtrtol=3"]
    else:
        lines = [line.replace(" xdut.P1E", "") if line.startswith("wrdata analog.txt") else line for line in lines]
    deck.write_text("\n".join(lines).replace("../circuits", str(run_cost.ROOT / "circuits")))
    monkeypatch.setattr(run_cost, "DECK", deck)
    with pytest.raises(run_cost.RunError, match="control section"):
        run_cost.build_deck("tt", 0.5)


def test_load_deck_runs_nothing(models):
    deck = run_cost.load_deck("tt")
    assert control(deck).strip() == "quit"
    assert not re.search(r"(?m)^\.meas", deck)
    assert "xdut VDD VSS" in deck


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

LOG = """time_points = 7.426000e+03
Total analysis time (seconds) = 120.1
Rejected timepoints = 2777
Transient iterations = 45731
"""


def test_counters_read_the_log():
    assert run_cost.counters(LOG) == {"accepted": 7426, "rejected": 2777, "iterations": 45731}


@pytest.mark.parametrize("cut", ["time_points", "Rejected timepoints", "Transient iterations"])
def test_a_missing_counter_fails(cut):
    text = "\n".join(line for line in LOG.split("\n") if not line.startswith(cut))
    with pytest.raises(run_cost.RunError):
        run_cost.counters(text)


def test_a_repeated_counter_fails():
    with pytest.raises(run_cost.RunError, match="2 lines of rejected"):
        run_cost.counters(LOG + "Rejected timepoints = 12\n")


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_jumps_find_steps_of_three_codes_either_way():
    codes = [3, 4, 7, 4, 2, 5, None, 0, 3]
    assert run_cost.jumps(codes) == [(2, 4, 7), (3, 7, 4), (5, 2, 5), (8, 0, 3)]
    assert run_cost.jumps([3, 4, 3, 4]) == []
    assert run_cost.jumps(codes, size=4) == []


def test_first_difference():
    assert run_cost.first_difference([3, 4, 5], [3, 4, 5]) is None
    assert run_cost.first_difference([3, 4, 5], [3, 5, 4]) == 1
    assert run_cost.first_difference([3, 4, 5], [2, 4, 5]) == 0
    with pytest.raises(run_cost.RunError):
        run_cost.first_difference([3, 4], [3, 4, 5])


# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------

def test_histogram_counts_points_along_the_period():
    period = 10.0

    # three periods, each with steps of 1 and a burst of 0.1 from 6 to 7
    times = [0.0]
    while times[-1] < 3 * period - 1e-9:
        inside = 6 <= times[-1] % period < 7 - 1e-9
        times.append(round(times[-1] + (0.1 if inside else 1.0), 9))
    starts, counts, smallest = run_cost.histogram(times, period, period, 1.0)
    assert list(starts) == list(np.arange(10.0))
    assert counts.sum() == len([t for t in times[1:] if t > period])
    assert counts[6] == 2 * 10
    assert counts[3] == 2
    assert smallest[6] == pytest.approx(0.1)
    assert smallest[3] == pytest.approx(1.0)


def test_histogram_rejects_bad_input():
    with pytest.raises(run_cost.RunError, match="increase"):
        run_cost.histogram([0.0, 2.0, 1.0], 10.0, 0.0, 1.0)
    with pytest.raises(run_cost.RunError, match="divide"):
        run_cost.histogram([0.0, 1.0, 2.0], 10.0, 0.0, 3.0)
    with pytest.raises(run_cost.RunError, match="after the start"):
        run_cost.histogram([0.0, 1.0, 2.0], 10.0, 5.0, 1.0)


def test_a_clock_generator_file_comes_ahead_of_the_circuit(models, tmp_path):
    variant = tmp_path / "lean.sp"
    variant.write_text(".subckt clockgen VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE LCLK\n.ends clockgen\n")
    deck = run_cost.build_deck("tt", 0.5, variant).split("\n")
    own = deck.index(f".include {variant}")
    circuit = next(index for index, line in enumerate(deck) if line.endswith("circuits/modulator.sp"))
    assert own < circuit


def test_a_file_without_the_clock_generator_fails(models, tmp_path):
    variant = tmp_path / "empty.sp"
    variant.write_text("* nothing\n")
    with pytest.raises(run_cost.RunError, match="no subcircuit clockgen"):
        run_cost.build_deck("tt", 0.5, variant)


def test_steps_deck_adds_one_external_source_ahead_of_the_modulator(models):
    deck = run_cost.steps_deck("tt", 0.5).split("\n")
    sources = [index for index, line in enumerate(deck) if line.endswith("external")]
    assert len(sources) == 1
    assert deck[sources[0] + 1].startswith("xdut ")


def test_per_bin_counts_only_after_the_start():
    period = 10.0
    times = [1.5, 11.5, 12.5, 19.9, 21.5, 29.99]
    counts = run_cost.per_bin(times, period, period, 1.0)
    assert list(counts) == [0, 2, 1, 0, 0, 0, 0, 0, 0, 2]
