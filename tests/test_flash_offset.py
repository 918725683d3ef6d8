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


def test_a_missing_threshold_names_its_reason():
    # D0 high at the first step, D5 fell back, D6 never rose (no up6 printed)
    extra = "start0 = 1.70\nup0 = 1.7e-06\nstart5 = 1e-4\nup5 = 1.6e-05\nstart6 = -2e-4\n"
    figures = flash.parse_figures(log_with(IDEAL, extra))
    for index in (0, 5, 6):
        del figures[f"threshold_{index}"]
    with pytest.raises(flash.RunError) as error:
        flash.thresholds(figures)
    assert str(error.value) == ("no threshold for latch 0, 5, 6 (D0 high from the first step, "
                                "D5 fell back after rising, D6 never rose)")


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


def test_worst_offset_keeps_its_sign_in_both_orders():
    low = [ideal for ideal in IDEAL]
    low[1] -= 0.030
    low[5] += 0.020
    index, offset = flash.worst_offset(low)
    assert (index, offset) == (1, pytest.approx(-0.030))
    low[1], low[5] = IDEAL[1] + 0.010, IDEAL[5] - 0.040
    index, offset = flash.worst_offset(low)
    assert (index, offset) == (5, pytest.approx(-0.040))


# ----------------------------------------------------------------------------
# Threshold scale and staircase
# ----------------------------------------------------------------------------

def test_scale_of_known_thresholds():
    # D3 has an ideal of zero and is left out, so its offset cannot show
    levels = [0.82 * ideal for ideal in IDEAL]
    levels[3] = 0.008
    assert flash.scale(levels) == (pytest.approx(0.82), pytest.approx(0.82))
    levels[0] = 1.2 * IDEAL[0]
    levels[6] = 0.5 * IDEAL[6]
    assert flash.scale(levels) == (pytest.approx(0.5), pytest.approx(1.2))


def test_scale_of_reversed_thresholds_is_negative():
    assert flash.scale([-ideal for ideal in IDEAL]) == (pytest.approx(-1), pytest.approx(-1))


def test_staircase_of_the_deck():
    text = ".param ramp_start=-1.3 ramp_step=8m ramp_first=8 ramp_count=326\n"
    low, high = flash.staircase(text)
    assert low == pytest.approx(-1.3)
    assert high == pytest.approx(1.308)
    assert flash.staircase(flash.DECK.read_text()) == (pytest.approx(-1.3), pytest.approx(1.308))


@pytest.mark.parametrize("text", [".param ramp_start=-1.3 ramp_step=8m\n", ".param ramp_start=x ramp_step=8m ramp_count=3\n", ""])
def test_staircase_without_its_parameters_fails(text):
    with pytest.raises(flash.RunError):
        flash.staircase(text)


def test_ideal_thresholds_have_no_fault():
    assert flash.threshold_faults(IDEAL, (-1.3, 1.308)) == []


def test_threshold_outside_the_staircase_is_a_fault():
    levels = [1.6 * ideal for ideal in IDEAL]
    faults = flash.threshold_faults(levels, (-1.3, 1.308))
    assert len(faults) == 2
    assert faults[0].startswith("D0 at -1.3714 V")
    assert faults[1].startswith("D6 at +1.3714 V")


def test_thresholds_out_of_order_are_a_fault():
    levels = list(IDEAL)
    levels[4], levels[5] = levels[5], levels[4]
    faults = flash.threshold_faults(levels, (-1.3, 1.308))
    assert faults == ["D5 (+0.2857 V) is not above D4 (+0.5714 V)"]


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

.lib sf
.include continuous/parameters_fet_sf.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl sf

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


def test_crossed_deck_takes_skewed_models_and_passives(kit, tmp_path):
    deck = tmp_path / "check.sp"
    deck.write_text("check deck\n.end\n")
    lines = flash.build_deck(deck, "sf_cold").split("\n")
    assert f".include {kit}/continuous/parameters_fet_sf.spice" in lines
    assert f".include {kit}/continuous/parameters_res_high.spice" in lines
    assert f".include {kit}/continuous/parameters_cap_high.spice" in lines
    assert f".include {kit}/rescap/res_high__cap_high__lin.spice" in lines
    assert not [line for line in lines if "nom" in line or "typical" in line]
    assert ".temp -40" in lines and ".param vdd=1.7" in lines


def test_crossed_corners_follow_their_source():
    assert flash.corner_values("ss_cold_rc_low") == ("ss", "low", 1.7, -40)
    assert flash.corner_values("ff_hot_1v7") == ("ff", "low", 1.7, 85)
    assert flash.corner_values("ff_cold_rc_high") == ("ff", "high", 1.9, -40)
    assert flash.corner_values("fs_cold") == ("fs", "high", 1.7, -40)


def test_unknown_corner_fails(kit, tmp_path):
    deck = tmp_path / "check.sp"
    deck.write_text("check deck\n.end\n")
    with pytest.raises(flash.RunError, match="no corner"):
        flash.build_deck(deck, "sf_hot")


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


def test_corner_section_keeps_failed_runs_and_faults(monkeypatch):
    monkeypatch.setattr(flash, "revision", lambda: "abc1234")
    figures = {"g_measured": 0.1331, "weight_v1": 3.968, "weight_v2": 1.987, "ladder_ua": 18.2}
    wide = [1.6 * ideal for ideal in IDEAL]
    results = {"sf_cold": (figures, IDEAL), "fs_cold": flash.RunError("no threshold for latch 6"),
               "ff_hot_1v7": (figures, wide)}
    text, faults = flash.corners_section(results, "flash-crossed", (-1.3, 1.308))
    assert "``make flash-crossed``" in text and "abc1234" in text
    rows = {line.split()[0]: line for line in text.split("\n") if line.split() and line.split()[0] in results}
    assert set(rows) == set(results)
    assert "failed" in rows["fs_cold"] and "latch 6" in rows["fs_cold"]
    assert "1.00 to 1.00" in rows["sf_cold"]
    assert "1.60 to 1.60" in rows["ff_hot_1v7"] and "D0 -514.3" in rows["ff_hot_1v7"]
    assert faults == ["ff_hot_1v7: D0 at -1.3714 V lies outside the staircase",
                      "ff_hot_1v7: D6 at +1.3714 V lies outside the staircase"]
    assert "outside the staircase" in text


def test_record_must_exist(tmp_path):
    with pytest.raises(flash.RunError):
        flash.replace_section(tmp_path / "none.rst", "4. Mismatch", "New.")
