# ============================================================================
# test_flash_offset.py    tests of the flash threshold record script
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flash_offset as flash  # noqa: E402

IDEAL = [(2 * index - 6) / 7 for index in range(7)]


def log_with(levels, extra=""):
    lines = ["Doing analysis at TEMP = 27.000000", "g_measured = 0.134", "weight_v1 = 4.0",
             "weight_v2 = 2.0", "ladder_ua = 18.7"]
    lines += [f"threshold_{index} = {level}" for index, level in enumerate(levels)]
    return "\n".join(lines) + "\n" + extra


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_are_read_from_the_log():
    figures = flash.parse_figures(log_with(IDEAL, "sum_vin_hi          =  5.373211e-02\n"))
    assert figures["g_measured"] == pytest.approx(0.134)
    assert figures["sum_vin_hi"] == pytest.approx(0.05373211)
    assert flash.thresholds(figures) == pytest.approx(IDEAL)


def test_an_empty_or_garbled_figure_is_not_read():
    figures = flash.parse_figures("g_measured = \nweight_v1 = 4.0x\nthreshold_0 = nan\n")
    assert figures == {}


def test_a_missing_threshold_fails():
    log = log_with(IDEAL[:6])
    with pytest.raises(flash.RunError, match="latch 6"):
        flash.thresholds(flash.parse_figures(log))


def test_a_garbled_log_fails():
    with pytest.raises(flash.RunError):
        flash.thresholds(flash.parse_figures("Error: measure up0 when(WHEN) : out of interval\n\x00\x17"))


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def test_offsets_are_against_the_ideal_thresholds():
    levels = [ideal + 0.001 * index for index, ideal in enumerate(IDEAL)]
    assert flash.offsets(levels) == pytest.approx([0.001 * index for index in range(7)], abs=1e-12)
    # a swapped sign would give the negative of the ideal sum
    assert flash.offsets([0.0] * 7)[0] == pytest.approx(6 / 7)


def test_sigma_of_a_known_spread():
    # offsets of +a and -a over two seeds have a sample sigma of a sqrt(2)
    samples = [[0.01 * (index + 1) for index in range(7)], [-0.01 * (index + 1) for index in range(7)]]
    sigma = flash.sigmas(samples)
    for index in range(7):
        assert sigma[index] == pytest.approx(0.01 * (index + 1) * math.sqrt(2))


def test_sigma_needs_two_seeds():
    with pytest.raises(flash.RunError):
        flash.sigmas([[0.0] * 7])


def test_residue_line():
    # 4 (LSB/2 + 3 sigma) / 256 with LSB = 2/7 V and sigma = 32 mV of V
    assert flash.residue_mv(0.032) == pytest.approx(1e3 * 4 * (1 / 7 + 0.096) / 256, rel=1e-9)
    assert flash.residue_mv(0.032) == pytest.approx(3.7321, abs=1e-4)
    assert flash.residue_mv(0.0) == pytest.approx(2.2321, abs=1e-4)


@pytest.mark.parametrize("sigma", [-0.001, float("nan")])
def test_residue_of_a_bad_sigma_fails(sigma):
    with pytest.raises(flash.RunError):
        flash.residue_mv(sigma)


def test_worst_in_both_orders():
    assert flash.worst([0.002, 0.005]) == (1, 0.005)
    assert flash.worst([0.005, 0.002]) == (0, 0.005)


def test_worst_of_nothing_fails():
    with pytest.raises(flash.RunError):
        flash.worst([])


# ----------------------------------------------------------------------------
# Decks and record
# ----------------------------------------------------------------------------

LIBRARY = """* test library
.lib tt
.param mc_mm_switch=0
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib ss
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl ss

.lib tt_mm
.param mc_mm_switch=1
.include continuous/parameters_res_nom.spice
.endl tt_mm
"""


@pytest.fixture
def kit(tmp_path, monkeypatch):
    folder = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(LIBRARY)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder


def test_deck_takes_the_corner_models_and_parameters(kit, tmp_path):
    deck = tmp_path / "benches" / "check.sp"
    deck.parent.mkdir()
    deck.write_text("check deck\n.include ../circuits/x.sp\n.param vdd=1.8\n.end\n")
    text = flash.build_deck(deck, "ss_cold")
    lines = text.split("\n")
    assert lines[0] == "check deck"
    assert f".include {kit}/continuous/parameters_res_high.spice" in lines
    assert f".include {kit}/rescap/res_high__cap_high.spice" in lines
    assert ".temp -40" in lines
    assert f".include {(tmp_path / 'circuits' / 'x.sp').resolve()}" in lines
    # the corner's supply follows the deck's default and comes before .end
    assert lines.index(".param vdd=1.7") > lines.index(".param vdd=1.8")
    assert lines.index(".param vdd=1.7") < lines.index(".end")


def test_mismatch_deck_takes_the_mm_section_and_seed(kit, tmp_path):
    deck = tmp_path / "check.sp"
    deck.write_text("check deck\n.end\n")
    text = flash.build_deck(deck, "tt", seed=7)
    assert ".param mc_mm_switch=1" in text
    assert ".option seed=7" in text
    assert "res_nom" in text


def test_deck_without_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    deck = tmp_path / "check.sp"
    deck.write_text("check deck\n.end\n")
    with pytest.raises(flash.RunError, match="PDK_ROOT"):
        flash.build_deck(deck, "tt")


def test_deck_without_end_fails(kit, tmp_path):
    deck = tmp_path / "check.sp"
    deck.write_text("check deck\n.param a=1\n")
    with pytest.raises(flash.RunError, match=".end"):
        flash.build_deck(deck, "tt")


def test_record_section_is_replaced_and_others_kept(tmp_path):
    record = tmp_path / "flash.rst"
    record.write_text("Flash\n=====\n\n1. Design\n---------\n\nText one.\n\n4. Mismatch\n-----------\n\nOld.\n\n"
                      "5. Notes\n--------\n\nText five.\n")
    flash.replace_section(record, "4. Mismatch", "New.")
    text = record.read_text()
    assert "Old." not in text
    assert "New." in text
    assert "Text one." in text and "Text five." in text
    assert text.index("New.") < text.index("5. Notes")


def test_record_must_exist(tmp_path):
    with pytest.raises(flash.RunError):
        flash.replace_section(tmp_path / "none.rst", "4. Mismatch", "New.")
