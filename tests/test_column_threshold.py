import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
import column_threshold  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEPS = [0.06 + 0.002 * n for n in range(56)]


def write_sweep(path, bitline, replica):
    """Two vectors in ngspice's wrdata layout, each beside its own copy of the scale."""
    rows = [f" {d:.10e}  {b:.10e}  {d:.10e}  {r:.10e}" for d, b, r in zip(STEPS, bitline, replica)]
    path.write_text("\n".join(rows) + "\n")
    return path


def bump(d, peak=40e-9, slope=12.0):
    return peak / math.cosh(slope * d) ** 2


# KNOWN ANSWERS

def test_bump_pair_against_replica(tmp_path):
    # two unit bumps on BL against four on BLR, all at 120 mV on BLR: the crossing is 120 mV
    bitline = [2 * bump(d) for d in STEPS]
    replica = [4 * bump(0.12)] * len(STEPS)
    found = column_threshold.share_crossing(write_sweep(tmp_path / "pp.dat", bitline, replica))
    assert found == pytest.approx(0.12, abs=0.3e-3)


def test_share_is_half_of_replica(tmp_path):
    # BL falls from 100 nA at 400 nA/V; half of 104 nA is met at 120 mV, all of it nowhere
    bitline = [100e-9 - 400e-9 * d for d in STEPS]
    replica = [104e-9] * len(STEPS)
    found = column_threshold.share_crossing(write_sweep(tmp_path / "share.dat", bitline, replica))
    assert found == pytest.approx(0.12, abs=1e-5)


def test_doubled_replica_moves_the_crossing(tmp_path):
    bitline = [2 * bump(d) for d in STEPS]
    single = column_threshold.share_crossing(write_sweep(tmp_path / "a.dat", bitline, [4 * bump(0.12)] * 56))
    double = column_threshold.share_crossing(write_sweep(tmp_path / "b.dat", bitline, [8 * bump(0.12)] * 56))
    assert double < single - 0.02


# SIGNS AND ORDER

def test_swapped_lines_fail(tmp_path):
    bitline = [2 * bump(d) for d in STEPS]
    replica = [4 * bump(0.12)] * len(STEPS)
    with pytest.raises(MeasureError):
        column_threshold.share_crossing(write_sweep(tmp_path / "swapped.dat", replica, bitline))


def test_reversed_current_sense_fails(tmp_path):
    bitline = [-2 * bump(d) for d in STEPS]
    replica = [-4 * bump(0.12)] * len(STEPS)
    with pytest.raises(MeasureError):
        column_threshold.share_crossing(write_sweep(tmp_path / "negative.dat", bitline, replica))


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        column_threshold.share_crossing(tmp_path / "none.dat")


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        column_threshold.share_crossing(CASES / "column_threshold_garbled.dat")


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(" 6.0e-02  7.7e-08  6.0e-02  3.3e-08\n 6.2e-02  7.2e-08\n")
    with pytest.raises(MeasureError):
        column_threshold.share_crossing(path)


# DECK

def test_deck_reads_the_target_row():
    text = column_threshold.deck("header.spice", "cells.spice", "thr_pm", "pm")
    assert "BOUT8 OUT8_S 0 V=v(TOP)-1*v(DD)" in text
    assert "BOUT7 OUT7_S 0 V=v(TOP)-2*v(DD)" in text
    assert "BLIN8 LIN8_S 0 V=v(TOP)-0*v(DD)" in text
    assert "VEN8 EN8_S 0 {vdd}" in text and "VEN9 EN9_S 0 0" in text
    assert "VB B_S 0 {vdd-0.22}" in text
