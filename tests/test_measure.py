import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import ClockedSearch, MeasureError, bit_errors, read_table, rising_crossing, slope_at  # noqa: E402
import column  # noqa: E402
import pattern  # noqa: E402
import slice_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# CROSSINGS

def test_crossing_known_answer():
    xs = [0.06 + 0.002 * n for n in range(56)]
    ys = [3.0 * (x - 0.1234) for x in xs]
    assert rising_crossing(xs, ys) == pytest.approx(0.1234, abs=1e-6)


def test_crossing_falling_sweep_fails():
    xs = [0.06 + 0.002 * n for n in range(56)]
    with pytest.raises(MeasureError):
        rising_crossing(xs, [-(x - 0.12) for x in xs])


def test_crossing_not_bracketed_fails():
    xs = [0.06 + 0.002 * n for n in range(56)]
    with pytest.raises(MeasureError):
        rising_crossing(xs, [x - 0.2 for x in xs])


def test_crossing_twice_fails():
    xs = [0.01 * n for n in range(10)]
    ys = [-1, 1, -1, -1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(MeasureError):
        rising_crossing(xs, ys)


def test_crossing_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        rising_crossing([0.1, 0.1, 0.2], [-1, 0.5, 1])
    with pytest.raises(MeasureError):
        rising_crossing([0.1, 0.2], [-1])


def test_slope():
    xs = [0.0, 1.0, 2.0]
    assert slope_at(xs, [0.0, 2.0, 6.0], 1.5) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        slope_at(xs, [0.0, 2.0, 6.0], 3.0)


# CLOCKED CONFIRMATION

def reader(threshold):
    calls = []

    def read(d):
        calls.append(d)
        return d > threshold
    return read, calls


def test_clocked_agrees_with_dc():
    read, calls = reader(0.1300)
    value, agreed = ClockedSearch(read).run(0.1301)
    assert agreed and value == pytest.approx(0.1301) and len(calls) == 2


def test_clocked_above_dc_is_bisected():
    read, calls = reader(0.1530)
    value, agreed = ClockedSearch(read).run(0.1450)
    assert not agreed
    assert abs(value - 0.1530) <= 0.0015 + 1e-9
    assert len(calls) <= 5


def test_clocked_below_dc_is_bisected():
    read, calls = reader(0.1370)
    value, agreed = ClockedSearch(read).run(0.1450)
    assert not agreed
    assert abs(value - 0.1370) <= 0.0015 + 1e-9


def test_clocked_out_of_reach_fails():
    read, _ = reader(0.2000)
    with pytest.raises(MeasureError):
        ClockedSearch(read).run(0.1450)


def test_clocked_inverted_reads_fail():
    with pytest.raises(MeasureError):
        ClockedSearch(lambda d: d < 0.145).run(0.145)


def test_clocked_read_limit():
    read, _ = reader(0.1530)
    with pytest.raises(MeasureError):
        ClockedSearch(read, limit=3).run(0.1450)


# BITS

def test_bit_errors_known_answer():
    assert bit_errors([1, 0, 1, 0], [1.2, 0.0, 1.1, 0.05], 1.2) == 0
    assert bit_errors([1, 0, 1, 0], [0.0, 1.2, 1.1, 0.05], 1.2) == 2


def test_bit_errors_undecided_level_counts():
    assert bit_errors([1], [0.62], 1.2) == 1
    assert bit_errors([0], [0.58], 1.2) == 1


def test_bit_errors_garbled_input_fails():
    with pytest.raises(MeasureError):
        bit_errors([1, 0], [1.2], 1.2)
    with pytest.raises(MeasureError):
        bit_errors([2], [1.2], 1.2)


def test_measured_bits_from_log():
    text = (CASES / "slice_run.log").read_text()
    levels = slice_post.measured_bits(text, list(range(1, 16)))
    assert len(levels) == 15 and levels[6] == pytest.approx(1.2) and levels[5] == 0.0
    assert bit_errors(pattern.EXPECTED[1:], levels, 1.2) == 1


def test_measured_bits_missing_or_garbled_fail():
    with pytest.raises(MeasureError):
        slice_post.measured_bits("bit1 = 1.2\n", [1, 2])
    with pytest.raises(MeasureError):
        slice_post.measured_bits("bit1 = 1.2\nbit1 = 0\n", [1])
    with pytest.raises(MeasureError):
        slice_post.measured_bits("bit1 = high\n", [1])


# DATA FILES

def test_read_table(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.06 -1.0 0.06 0.5\n 0.08 1.0 0.08 0.25\n")
    scale, first, second = read_table(path, 2)
    assert scale == [0.06, 0.08] and first == [-1.0, 1.0] and second == [0.5, 0.25]


def test_read_table_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.06 -1.0 0.06\n")
    with pytest.raises(MeasureError):
        read_table(path, 2)
    path.write_text(" 0.06 nan\n")
    with pytest.raises(MeasureError):
        read_table(path, 1)
    path.write_text("")
    with pytest.raises(MeasureError):
        read_table(path, 1)
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat", 1)


# READ TIMING

def edge_wave(final, at):
    times = [n * 1e-9 for n in range(0, 2200)]
    start = 0.0 if final else 1.2
    return times, [start if t < at else 1.2 - start for t in times]


def test_decision_time_known_answer():
    times, edge = edge_wave(True, column.T_CLOCK + 50e-9)
    time = column.decision_time(times, edge, 1.2, True)
    assert time == pytest.approx(column.T_CLOCK + 50e-9 - column.T_WORD, abs=2e-9)


def test_decision_time_wrong_bit_fails():
    times, edge = edge_wave(False, column.T_CLOCK + 50e-9)
    with pytest.raises(MeasureError):
        column.decision_time(times, edge, 1.2, True)


def test_decision_time_unmoved_edge_fails():
    times = [n * 1e-9 for n in range(0, 2200)]
    with pytest.raises(MeasureError):
        column.decision_time(times, [1.2] * len(times), 1.2, True)


# PATTERN

def test_pattern_follows_the_rule():
    assert pattern.check() == []
    assert pattern.rule(0, 200, 200) == 1 and pattern.rule(0, 200, 0) == 0
    assert pattern.rule(0, 120, 120) is None


# TOLERANCE RUNS

import slice_tol  # noqa: E402
from measure import moved_bits  # noqa: E402


def test_moved_bits_known_answer():
    assert moved_bits([1.2, 0.0, 1.2], [1.2, 0.0, 1.2], 1.2) == 0
    assert moved_bits([1.2, 0.0, 1.2], [0.0, 0.0, 1.2], 1.2) == 1
    assert moved_bits([0.0, 0.0, 1.2], [1.2, 0.0, 1.2], 1.2) == 1


def test_moved_bits_undecided_and_garbled():
    assert moved_bits([0.6], [0.6], 1.2) == 1
    with pytest.raises(MeasureError):
        moved_bits([1.2], [1.2, 0.0], 1.2)


def test_tightened_options():
    line = slice_tol.tightened("reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear", 10)
    assert "reltol=0.0001" in line and "abstol=1e-13" in line and "vntol=1e-07" in line and "method=gear" in line
    with pytest.raises(MeasureError):
        slice_tol.tightened("abstol=1e-12 vntol=1e-6", 10)


def test_start_state_known_answer():
    times, edge = edge_wave(True, column.T_CLOCK + 50e-9)
    column.start_state(times, edge, 1.2, True)
    with pytest.raises(MeasureError):
        column.start_state(times, edge, 1.2, False)
