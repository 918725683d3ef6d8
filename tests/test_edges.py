# ============================================================================
# test_edges.py    tests of the logic's input edge check
# ============================================================================

import pytest

from macrosigma import edges
from macrosigma.waveforms import WaveformError

# clk rst_n thermo[0..6] p2
TRACE = """\
dwa_input 0.0000 0010000000
dwa_input 35.0000 0111100000
dwa_input 64.5000 1111100000
dwa_input 93.7500 0111100000
dwa_input 97.0000 0111111000
dwa_input 127.0000 1111111000
"""


def test_reads_times_and_bits():
    changes = edges.read_trace("ngspice noise\n" + TRACE)
    assert changes[0] == (0.0, "0010000000")
    assert changes[2] == (64.5, "1111100000")
    assert len(changes) == 6


def test_clock_edges_are_rising_only():
    changes = edges.read_trace(TRACE)
    assert edges.clock_edges(changes) == [64.5, 127.0]
    assert edges.data_changes(changes) == [35.0, 97.0]


def test_first_rise_from_unknown_counts():
    changes = edges.read_trace("dwa_input 3.4 1000000000\ndwa_input 34.0 0000000000\ndwa_input 65.9 1000000000\n")
    assert edges.clock_edges(changes) == [3.4, 65.9]


def test_one_edge_a_crossing_matches():
    changes = edges.read_trace(TRACE)
    report = edges.match([62.5, 125.0], edges.clock_edges(changes), delay=2.0, window=1.0,
                         changes=edges.data_changes(changes))
    assert (report.expected, report.missing, report.extra) == (2, 0, 0)
    assert report.worst_offset_ns == pytest.approx(0.0)
    assert report.setup_ns == pytest.approx(29.5)
    assert report.hold_ns == pytest.approx(32.5)


def test_double_edge_is_caught():
    report = edges.match([62.5], [64.5, 64.9], delay=2.0, window=1.0)
    assert report.extra == 1


def test_missing_and_stray_edges_are_caught():
    report = edges.match([62.5, 125.0], [64.5, 100.0], delay=2.0, window=1.0)
    assert report.missing == 1 and report.extra == 1


def test_margins_pick_the_smallest_in_either_order():
    for changes in ([30.0, 63.9, 65.0, 100.0], [100.0, 65.0, 63.9, 30.0]):
        report = edges.match([62.5], [64.5], delay=2.0, window=1.0, changes=changes)
        assert report.setup_ns == pytest.approx(0.6)
        assert report.hold_ns == pytest.approx(0.5)


def test_offset_sign_and_size():
    early = edges.match([62.5], [63.7], delay=2.0, window=1.0)
    late = edges.match([62.5], [65.3], delay=2.0, window=1.0)
    assert early.worst_offset_ns == pytest.approx(0.8)
    assert late.worst_offset_ns == pytest.approx(0.8)
    # a bridge delay taken with the wrong sign finds no edge at all
    assert edges.match([62.5], [64.5], delay=-2.0, window=1.0).missing == 1


def test_garbled_trace_fails():
    with pytest.raises(WaveformError):
        edges.read_trace("no trace here\n")
    with pytest.raises(WaveformError):
        edges.read_trace("dwa_input 1.0 0010\n")
    with pytest.raises(WaveformError):
        edges.read_trace("dwa_input one 0010000000\n")
    with pytest.raises(WaveformError):
        edges.read_trace("dwa_input 2.0 0010000000\ndwa_input 1.0 0110000000\n")


def test_phase_input_is_not_data():
    changes = edges.read_trace("dwa_input 1.0 0100000000\ndwa_input 33.0 0100000001\n"
                               "dwa_input 40.0 0111000001\ndwa_input 62.0 0111000000\n")
    assert edges.data_changes(changes) == [40.0]
