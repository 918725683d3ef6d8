# ============================================================================
# test_ngspice.py    tests of the log reading around ngspice runs
# ============================================================================

import pytest

from macrosigma import ngspice


def test_measures_read_values_and_drop_failed_ones():
    log = "idd_avg             =  -7.648162e-04 from=  2.5e-07 to=  1e-06\n" \
          "time_points = 3.975e+03\n" \
          "meas tran vrefp_pin avg v(VREFP) failed!\n" \
          "vrefp_pin = 1.4\n"
    found = ngspice.measures(log)
    assert found["idd_avg"] == pytest.approx(-7.648162e-4)
    assert found["time_points"] == 3975
    assert "vrefp_pin" not in found


def test_reversals_are_counted_and_other_errors_are_not():
    text = "Error: time reversal (1.60153e-07->1.601182324e-07) in Icarus Shim VPI!\n" * 3
    assert ngspice.reversals(text) == 3
    assert not ngspice.FATAL.search(ngspice.REVERSAL.sub("", text))
    assert ngspice.FATAL.search(ngspice.REVERSAL.sub("", text + "Error: no such vector v(x)\n"))


def test_deck_parameter(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.param period   = 62.5n\n.param counted = 256\n.param bad = {2*x}\n")
    assert ngspice.deck_parameter(deck, "period") == pytest.approx(62.5e-9)
    assert ngspice.deck_parameter(deck, "counted") == 256
    with pytest.raises(ngspice.SimulationError):
        ngspice.deck_parameter(deck, "bad")
    with pytest.raises(ngspice.SimulationError):
        ngspice.deck_parameter(deck, "missing")
