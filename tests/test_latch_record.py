# ============================================================================
# test_latch_record.py    tests of the latch record's deck
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import latch_record as record  # noqa: E402

from macrosigma import latch  # noqa: E402


@pytest.fixture
def models(monkeypatch):
    monkeypatch.setattr(record.flash_offset, "model_lines", lambda corner: [f"* models of {corner}"])


def control(deck):
    return re.search(r"(?ms)^\.control\n(.*?)^\.endc", deck)[1]


def test_deck_is_shortened_and_writes_the_latch_nodes(models):
    deck = record.build_deck("ss_cold", -0.5)
    assert "* models of ss_cold" in deck
    assert re.search(r"(?m)^\.param vdd=1\.7$", deck)
    assert re.search(r"(?m)^\.param dc_input = -0\.5$", deck)
    assert re.search(rf"(?m)^\.param settle   = {record.SETTLE}$", deck)
    assert re.search(rf"(?m)^\.param counted  = {record.COUNTED}$", deck)
    steps = control(deck)
    assert "linearize" not in steps
    assert "set xtrtol=3" in steps
    written = re.findall(r"(?m)^wrdata (\S+) (.*)$", steps)
    assert written == [(record.WAVES, " ".join(latch.nodes()))]
    saved = " ".join(re.findall(r"(?m)^save (.*)$", steps)).split()
    assert set(latch.nodes()) <= set(saved)
    assert steps.rstrip().endswith("quit")
    assert deck.rstrip().endswith(".end")


def test_a_changed_control_section_fails(models, tmp_path, monkeypatch):
    deck = tmp_path / "modulator_dc.sp"
    text = record.DECK.read_text()
    deck.write_text(re.sub(r"(?m)^linearize .*\n", "", text).replace("../circuits", str(record.ROOT / "circuits")))
    monkeypatch.setattr(record, "DECK", deck)
    with pytest.raises(record.RunError, match="control section"):
        record.build_deck("tt", 0.5)
