import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import (ClockedSearch, MeasureError, bit_errors, crossing_after, dip, first_settled,  # noqa: E402
                     latch_bit, localparams, most_reads, range_levels, read_table, resolution, rising_crossing,
                     slope_at, worst)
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
    search = ClockedSearch(0.1301)
    value, agreed = search.run(read)
    assert agreed and value == pytest.approx(0.1301) and len(calls) == 2
    assert search.high - search.low == pytest.approx(0.006)


def test_clocked_above_dc_is_bisected():
    read, calls = reader(0.1530)
    value, agreed = ClockedSearch(0.1450).run(read)
    assert not agreed
    assert abs(value - 0.1530) <= 0.0015 + 1e-9
    assert len(calls) <= 5


def test_clocked_below_dc_is_bisected():
    read, calls = reader(0.1370)
    value, agreed = ClockedSearch(0.1450).run(read)
    assert not agreed
    assert abs(value - 0.1370) <= 0.0015 + 1e-9


def test_clocked_rounds_share_reads():
    searches = {"early": ClockedSearch(0.120), "late": ClockedSearch(0.120)}
    truth = {"early": 0.110, "late": 0.1205}
    rounds = 0
    while not all(search.done() for search in searches.values()):
        rounds += 1
        for label, search in searches.items():
            for d in search.wanted():
                search.record(d, d > truth[label])
    assert searches["late"].agreed() and not searches["early"].agreed()
    assert abs(searches["early"].value() - 0.110) <= 0.0015 + 1e-9
    assert rounds == 4


def test_clocked_out_of_reach_fails():
    read, _ = reader(0.2000)
    with pytest.raises(MeasureError):
        ClockedSearch(0.1450).run(read)


def test_clocked_inverted_reads_fail():
    with pytest.raises(MeasureError):
        ClockedSearch(0.145).run(lambda d: d < 0.145)


def test_clocked_read_limit():
    read, _ = reader(0.1530)
    with pytest.raises(MeasureError):
        ClockedSearch(0.1450, limit=3).run(read)


def test_clocked_value_before_done_fails():
    with pytest.raises(MeasureError):
        ClockedSearch(0.1450).value()
    with pytest.raises(MeasureError):
        ClockedSearch(0.1450).bracket()


# CLOCKED BISECTION TO A RESOLUTION

@pytest.mark.parametrize("truth, dc, reads, agreed", [
    (0.12030, 0.1210, 6, True),      # inside the first bracket
    (0.13040, 0.1210, 8, False),     # above it
    (0.10870, 0.1210, 8, False),     # below it
])
def test_clocked_bisection_known_answers(truth, dc, reads, agreed):
    read, calls = reader(truth)
    search = ClockedSearch(dc, resolution=0.5e-3)
    value, confirmed = search.run(read)
    low, high = search.bracket()
    assert confirmed == agreed
    assert low <= truth < high and high - low <= 0.5e-3
    assert value == pytest.approx((low + high) / 2) and abs(value - truth) <= 0.25e-3
    assert len(calls) == reads == search.reads
    assert len(set(calls)) == len(calls)


def test_clocked_bisection_brackets_are_exact():
    # 6 mV halved four times, and 12 mV five times
    read, _ = reader(0.1203)
    search = ClockedSearch(0.1210, resolution=0.5e-3)
    search.run(read)
    assert search.bracket() == pytest.approx((0.120250, 0.120625))
    read, _ = reader(0.1304)
    search = ClockedSearch(0.1210, resolution=0.5e-3)
    search.run(read)
    assert search.bracket() == pytest.approx((0.130375, 0.130750))


def test_clocked_reads_needed():
    assert most_reads() == 5
    assert most_reads(resolution=0.5e-3) == 8
    assert most_reads(resolution=3e-3) == 5
    assert most_reads(resolution=1e-3) == 7
    assert ClockedSearch(0.12).limit == 5 and ClockedSearch(0.12, resolution=0.5e-3).limit == 8


def test_clocked_default_keeps_the_dc_crossing():
    read, calls = reader(0.1203)
    search = ClockedSearch(0.1210)
    assert search.run(read) == (pytest.approx(0.1210), True)
    assert search.bracket() == pytest.approx((0.1180, 0.1240)) and len(calls) == 2


@pytest.mark.parametrize("truth, limit", [(0.1304, 7), (0.1203, 5)])
def test_clocked_bisection_out_of_reads_fails(truth, limit):
    read, calls = reader(truth)
    with pytest.raises(MeasureError):
        ClockedSearch(0.1210, resolution=0.5e-3, limit=limit).run(read)
    assert len(calls) == limit


@pytest.mark.parametrize("read", [lambda d: d > 0.2000, lambda d: d > 0.0500, lambda d: d < 0.121])
def test_clocked_bisection_without_a_bracket_fails(read):
    with pytest.raises(MeasureError):
        ClockedSearch(0.1210, resolution=0.5e-3).run(read)


def test_clocked_bisection_needs_a_resolution():
    with pytest.raises(MeasureError):
        ClockedSearch(0.1210, resolution=0.0)
    with pytest.raises(MeasureError):
        ClockedSearch(0.1210, resolution=-1e-3)


def test_coarse_sweep_interpolates():
    import math
    exact = 0.1234
    curve = [0.06 + 0.005 * n for n in range(23)]
    out = [0.34 * math.tanh((d - exact) / 0.02) + 0.05 * (d - exact) ** 2 / 0.01 for d in curve]
    assert rising_crossing(curve, out) == pytest.approx(exact, abs=0.3e-3)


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

def test_read_timing_known_answer():
    timing = column.read_timing(CASES / "sequencer_timing.sv")
    assert timing["eq"] == pytest.approx(500e-9)
    assert timing["clock"] == pytest.approx(1.8e-6)
    assert timing["sample"] == pytest.approx(2.1e-6)
    assert timing["end"] == pytest.approx(2.2e-6)


def test_read_timing_missing_localparam_fails():
    with pytest.raises(MeasureError, match="EqEnd"):
        column.read_timing(CASES / "sequencer_no_eqend.sv")
    with pytest.raises(MeasureError):
        column.read_timing(CASES / "absent.sv")


def test_localparams_garbled_or_twice_fails():
    with pytest.raises(MeasureError):
        localparams("localparam int unsigned EqEnd = 16'h4;\n", ["EqEnd"])
    with pytest.raises(MeasureError):
        localparams("localparam int EqEnd = 4;\nlocalparam int EqEnd = 5;\n", ["EqEnd"])
    assert localparams("  localparam int unsigned EqEnd = 164;  // note\n", ["EqEnd"]) == {"EqEnd": 164}


def test_bench_follows_the_sequencer():
    assert column.T_EQ - column.T_READ == pytest.approx(column.TIMING["eq"])
    assert column.T_CLOCK - column.T_READ == pytest.approx(column.TIMING["clock"])
    assert column.T_EQ < column.T_CLOCK < column.T_SAMPLE < column.T_STOP


def latch_wave(edge_high, ln_low, resolved=True):
    times = [0.0, 1e-6]
    high, low = (1.2, 0.0) if resolved else (0.7, 0.5)
    ln = [low, low] if ln_low else [high, high]
    lp = [high, high] if ln_low else [low, low]
    edge = [1.2, 1.2] if edge_high else [0.0, 0.0]
    return times, edge, ln, lp


def test_latch_bit_known_answer():
    assert latch_bit(*latch_wave(True, True), 1.2, 0.5e-6) is True
    assert latch_bit(*latch_wave(False, False), 1.2, 0.5e-6) is False


def test_latch_bit_unresolved_or_disagreeing_fails():
    with pytest.raises(MeasureError):
        latch_bit(*latch_wave(True, True, resolved=False), 1.2, 0.5e-6)
    with pytest.raises(MeasureError):
        latch_bit(*latch_wave(True, False), 1.2, 0.5e-6)
    times, _, ln, lp = latch_wave(True, True)
    with pytest.raises(MeasureError):
        latch_bit(times, [0.6, 0.6], ln, lp, 1.2, 0.5e-6)


def test_first_settled_known_answer():
    times = [n * 10e-9 for n in range(181)]
    # wrong until 620 ns, then right
    signed = [-0.05 if t < 620e-9 else 0.05 for t in times]
    grid = [400e-9 + n * 100e-9 for n in range(14)]
    assert first_settled(times, signed, grid) == pytest.approx(700e-9)


def test_first_settled_late_excursion_counts():
    times = [n * 10e-9 for n in range(181)]
    # right early, wrong again about 1.2 us, right from 1.25 us
    signed = [-0.02 if 1.2e-6 <= t < 1.25e-6 else 0.03 for t in times]
    grid = [400e-9 + n * 100e-9 for n in range(14)]
    assert first_settled(times, signed, grid) == pytest.approx(1.3e-6)


def test_first_settled_needs_the_margin():
    times = [n * 10e-9 for n in range(181)]
    # a ramp that passes zero at 500 ns and 15 mV at 800 ns
    signed = [0.05 * (t - 500e-9) / 1e-6 for t in times]
    grid = [400e-9 + n * 100e-9 for n in range(14)]
    assert first_settled(times, signed, grid) == pytest.approx(600e-9)
    assert first_settled(times, signed, grid, 0.015) == pytest.approx(900e-9)
    with pytest.raises(MeasureError):
        first_settled(times, signed, grid, 0.1)


def test_first_settled_wrong_end_fails():
    times = [n * 10e-9 for n in range(181)]
    with pytest.raises(MeasureError):
        first_settled(times, [0.05 if t < 1.5e-6 else -0.01 for t in times], [400e-9, 500e-9])
    with pytest.raises(MeasureError):
        first_settled(times, [0.05], [400e-9])


def test_resolution_known_answer():
    times = [n * 0.1e-9 for n in range(400)]
    clock = [0.0 if t < 10e-9 else min(1.2, (t - 10e-9) / 5e-9 * 1.2) for t in times]
    # clock passes 0.6 V at 12.5 ns; ln falls through 0.6 V at 15.5 ns
    ln = [1.2 if t < 15e-9 else max(0.0, 1.2 - (t - 15e-9) / 1e-9 * 1.2) for t in times]
    lp = [1.2] * len(times)
    assert resolution(times, clock, ln, lp, 1.2, 10e-9) == pytest.approx(3e-9, abs=0.1e-9)
    assert resolution(times, clock, lp, ln, 1.2, 10e-9) == pytest.approx(3e-9, abs=0.1e-9)
    with pytest.raises(MeasureError):
        resolution(times, clock, lp, lp, 1.2, 10e-9)


def test_resolution_before_the_clock_midpoint():
    times = [n * 0.1e-9 for n in range(400)]
    clock = [0.0 if t < 10e-9 else min(1.2, (t - 10e-9) / 5e-9 * 1.2) for t in times]
    # ln falls through 0.6 V at 12.0 ns, half a nanosecond before the clock's midpoint
    ln = [1.2 if t < 11.5e-9 else max(0.0, 1.2 - (t - 11.5e-9) / 1e-9 * 1.2) for t in times]
    lp = [1.2] * len(times)
    assert resolution(times, clock, ln, lp, 1.2, 10e-9) == pytest.approx(-0.5e-9, abs=0.1e-9)


def test_crossing_after_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert crossing_after(times, values, 0.5, 0.0, True) == pytest.approx(0.5)
    assert crossing_after(times, values, 0.5, 0.0, False) == pytest.approx(1.5)
    assert crossing_after(times, values, 0.5, 1.0, True) == pytest.approx(2.5)


def test_dip_known_answer():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert dip(times, [0.30, 0.30, 0.2965, 0.299, 0.30], 0.5, 1.0, 4.0) == pytest.approx(0.0035)
    assert dip(times, [0.30, 0.30, 0.31, 0.30, 0.30], 0.5, 1.0, 4.0) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        dip(times, [0.3] * 5, 0.5, 5.0, 6.0)


def test_worst_both_orders():
    assert worst({"pp_edge": 1.2e-6, "pp_none": 1.5e-6}) == ("pp_none", 1.5e-6)
    assert worst({"pp_none": 1.5e-6, "pp_edge": 1.2e-6}) == ("pp_none", 1.5e-6)
    assert worst({"upper": 0.16, "left": 0.12}, largest=False) == ("left", 0.12)
    assert worst({"left": 0.12, "upper": 0.16}, largest=False) == ("left", 0.12)


def test_worst_garbled_fails():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"pp": float("nan"), "mm": 1.0})


def test_range_levels_known_answer():
    assert range_levels([0.12, 0.121, 0.13, 0.155, 0.12], 0.09, 0.15) == (2, 3)
    assert range_levels([0.12, None, 0.12], 0.09, 0.15) == (0, 1)
    assert range_levels([0.08, 0.12], 0.09, 0.15) == (None, 0)
    assert range_levels([0.12, 0.13], 0.09, 0.15) == (1, None)
    with pytest.raises(MeasureError):
        range_levels([], 0.09, 0.15)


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


# NGSPICE LOGS

def test_failures_of_a_log():
    log = "Note: Dynamic gmin stepping completed\ndoAnalyses: TRAN:  Timestep too small; time = 1.75e-06\nError: incomplete or empty netlist\n"
    assert len(column.failures(log)) == 2
    assert column.failures("Note: Transient op finished successfully\nNo. of Data Rows : 181\n") == []
    assert column.failures("fatal error in ngspice\n") == ["fatal error in ngspice"]
