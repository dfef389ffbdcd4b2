import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError, decision_time  # noqa: E402
import column  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
THR = 0.120


# DECISION TIME

def test_decision_time_known_answer():
    found = {"pp_edge": {"delay": 500e-9, "resolution": 0.3e-9},
             "pp_none": {"delay": 600e-9, "resolution": 0.2e-9}}
    timed = decision_time(found, 1.7e-6)
    assert timed["worst"] == "pp_none"
    assert timed["time"] == pytest.approx(600.2e-9, abs=1e-12)
    assert timed["margin"] == pytest.approx(1100e-9, abs=1e-12)
    assert timed["times"] == {"pp_edge": pytest.approx(500.3e-9), "pp_none": pytest.approx(600.2e-9)}


def test_decision_time_both_orders():
    # the worst time need not be the latest delay, and the margin follows the latest delay
    first = {"pp_edge": {"delay": 500e-9, "resolution": 3e-9}, "pp_none": {"delay": 500e-9, "resolution": 1e-9}}
    second = dict(reversed(list(first.items())))
    for found in (first, second):
        timed = decision_time(found, 1.7e-6)
        assert timed["worst"] == "pp_edge" and timed["time"] == pytest.approx(503e-9)
        assert timed["margin"] == pytest.approx(1200e-9)
    first = {"pp_edge": {"delay": 700e-9, "resolution": 0.5e-9}, "pp_none": {"delay": 400e-9, "resolution": 2e-9}}
    second = dict(reversed(list(first.items())))
    for found in (first, second):
        timed = decision_time(found, 1.7e-6)
        assert timed["worst"] == "pp_edge" and timed["margin"] == pytest.approx(1000e-9)


@pytest.mark.parametrize("found", [
    {},
    {"pp_edge": {"delay": 500e-9}},
    {"pp_edge": {"resolution": 1e-9}},
    {"pp_edge": None},
    {"pp_edge": {"delay": float("nan"), "resolution": 1e-9}},
    {"pp_edge": {"delay": "500n", "resolution": 1e-9}},
    {"pp_edge": {"delay": 500e-9, "resolution": True}},
    {"pp_edge": {"delay": 1.8e-6, "resolution": 1e-9}},
    {"pp_edge": {"delay": -100e-9, "resolution": 1e-9}},
])
def test_decision_time_missing_or_garbled_fails(found):
    with pytest.raises(MeasureError):
        decision_time(found, 1.7e-6)


# ROWS OF A READ

def bench(tmp_path):
    netlist = tmp_path / "column_netlist.sp"
    netlist.write_text("* netlist\n")
    return column.Column(tmp_path, "header.lib", netlist, VDD, {"tran": 1})


def test_rows_word_with_en(tmp_path):
    column_bench = bench(tmp_path)
    ahead = column_bench._rows(True, column.IDLE_CLOCK)
    sweep = column_bench._rows(False, None)
    column_bench.word_ahead = False
    rising = column_bench._rows(True, column.IDLE_CLOCK)

    # only the WORD of the two read rows and the two held rows differ, and only in a clocked read
    changed = [(one, other) for one, other in zip(ahead, rising) if one != other]
    pulse = f"PULSE(0 {{vdd}} {column.T_READ:.6g} {column.EDGE_TIME:.3g} {column.EDGE_TIME:.3g} 1 2)"
    assert changed == ([(f"VW{r} W{r}_s 0 0", f"VW{r} W{r}_s 0 {{vdd}}") for r in column.HELD_ROWS]
                       + [(f"VW{r} W{r}_s 0 {{vdd}}", f"VW{r} W{r}_s 0 {pulse}") for r in (column.TARGET - 1, column.TARGET)])
    assert f"VE{column.TARGET} E{column.TARGET}_s 0 {pulse}" in rising
    assert column_bench._rows(False, None) == sweep
    assert "VW3 W3_s 0 0" in rising and "VW3 W3_s 0 0" in ahead


# READS OF A DECISION

def latch_read(times, clock, bit, vbnc, out):
    """Vectors of a clocked read whose latch falls 1 ns after the clock's midpoint and holds bit."""
    falls = clock + column.EDGE_TIME / 2 + 1e-9
    clk = [min(VDD, max(0.0, (t - clock) / column.EDGE_TIME * VDD)) for t in times]
    low = [VDD if t < falls else max(0.0, VDD - (t - falls) / 0.5e-9 * VDD) for t in times]
    high = [VDD] * len(times)
    ln, lp = (low, high) if bit else (high, low)
    edge = [(VDD if bit else 0.0) if t > falls else 0.0 for t in times]
    return [times, edge, clk, ln, lp, vbnc, out, out, out]


class FakeBench:
    """Reads of a column whose preamp output takes `settle` after EN to come right on each side,
    and whose latch is right from `right` after EN; the latch falls 1 ns after the clock's midpoint."""

    def __init__(self, settle, right):
        self.vdd, self.settle, self.right, self.names = VDD, settle, right, []

    def reads(self, name, reads):
        self.names.append(name)
        return [self.wave(read) for read in reads]

    def wave(self, read):
        expect = read["d"] > THR
        stop = column.T_READ + read["stop"]
        times = [n * 1e-9 for n in range(int(stop / 1e-9) + 2)]
        since = [t - column.T_READ for t in times]
        out = [(0.05 if expect else -0.05) * (1 if t >= self.settle[expect] else -1) for t in since]
        vbnc = [0.3 - (0.002 if 0 <= t < 100e-9 else 0.0) for t in since]
        if read["clock"] is None:
            flat = [0.0] * len(times)
            return [times, [0.0] * len(times), flat, [VDD] * len(times), [VDD] * len(times), vbnc, out, flat, flat]
        bit = expect if read["clock"] >= self.right[expect] else not expect
        return latch_read(times, column.T_READ + read["clock"], bit, vbnc, out)


def test_decision_reads_known_answer():
    fake = FakeBench({True: 620e-9, False: 480e-9}, {True: 0.0, False: 0.0})
    found = column.decision_reads(fake, ["pp"], {"pp": THR}, name="decision_word")
    assert found[("pp", True)]["delay"] == pytest.approx(700e-9)
    assert found[("pp", False)]["delay"] == pytest.approx(500e-9)
    for side in found:
        assert found[side]["resolution"] == pytest.approx(1e-9, abs=0.1e-9)
        assert found[side]["vbn_dip"] == pytest.approx(0.002, abs=1e-6)
    assert fake.names == ["decision_word_trace", "decision_word_check1"]


def test_decision_reads_wrong_read_moves_a_cycle():
    fake = FakeBench({True: 420e-9, False: 420e-9}, {True: 650e-9, False: 0.0})
    found = column.decision_reads(fake, ["pp"], {"pp": THR})
    assert found[("pp", True)]["delay"] == pytest.approx(700e-9)
    assert found[("pp", False)]["delay"] == pytest.approx(500e-9)
    assert fake.names == ["decision_trace", "decision_check1", "decision_check2", "decision_check3"]


def test_decision_reads_without_a_right_read_fails():
    with pytest.raises(MeasureError):
        column.decision_reads(FakeBench({True: 420e-9, False: 420e-9}, {True: 900e-9, False: 0.0}), ["pp"], {"pp": THR})
    # the edge side's output never comes right before the clock
    with pytest.raises(MeasureError):
        column.decision_reads(FakeBench({True: 2e-6, False: 420e-9}, {True: 0.0, False: 0.0}), ["pp"], {"pp": THR})


# POINT AT REST WITH THE LOADS OFF

class RestBench:
    def __init__(self):
        self.word_ahead, self.refuse_fallback, self.points = True, False, []
        self.options = column.OPTIONS

    def rest_point(self, name):
        self.points.append((name, self.word_ahead, self.refuse_fallback))


def test_word_rest_takes_its_own_point_and_refuses_fallbacks():
    rest = RestBench()
    column.word_rest(rest, "decision_word_rest")
    assert rest.points == [("decision_word_rest", False, True)]
    assert "rshunt=1e15" in rest.options and rest.options.count("rshunt") == 1
    bare = RestBench()
    bare.options = ".option reltol=1e-4 method=gear"
    column.word_rest(bare, "bare")
    assert bare.options == ".option rshunt=1e15 reltol=1e-4 method=gear"
    column.word_rest(rest, "again")
    assert rest.options.count("rshunt") == 1


def test_refuse_fallback_of_recorded_logs():
    column.refuse_fallback("clean", (CASES / "decision_rest_clean.log").read_text())
    with pytest.raises(MeasureError):
        column.refuse_fallback("fallback", (CASES / "decision_rest_fallback.log").read_text())


REST = {"vdd": 1.2, "xs.vbn": 0.3, "xs.outb8": 0.5, "xs.outa7": 0.5, "xs.wb8": 1.2, "xs.xpb8.ls": 0.02,
        "xs.xrd8.word_n": 0.0, "xs.xrd8.rst_mid": 0.0, "xs.outb3": 0.93, "xs.outb0": 0.93, "xs.wb1": 0.0,
        "xs.outb18": 0.9}


def test_rows_at_rest_drops_the_rows_whose_word_differs():
    found = column.rows_at_rest(REST, rows=(7, 8, 0, 1))
    assert set(found) == {"vdd", "xs.vbn", "xs.xrd8.rst_mid", "xs.outb3", "xs.outb18"}
    assert found["xs.vbn"] == 0.3


def test_rows_at_rest_without_a_rows_nodes_fails():
    with pytest.raises(MeasureError):
        column.rows_at_rest(REST, rows=(7, 8, 0, 1, 2))


# SENSE-NODE RANGE

def test_walk_levels_overrules_a_level_that_reads_good():
    asked = []

    def clocked(index):
        asked.append(index)
        return (False, True)

    # level 2's sweep found no single crossing; its clocked reads put the threshold within limits
    assert column.walk_levels([0.12, 0.12, None, 0.12], 0.09, 0.15, clocked) == (3, None, [2])
    assert asked == [2]


def test_walk_levels_keeps_a_level_that_reads_bad():
    for bits in ((True, True), (False, False), (True, False)):
        assert column.walk_levels([0.12, 0.12, 0.16, 0.12], 0.09, 0.15, lambda index: bits) == (1, 2, [])


def test_walk_levels_reads_on_to_the_next_bad_level():
    reads = {1: (False, True), 3: (True, True)}
    assert column.walk_levels([0.12, 0.155, 0.12, 0.08], 0.09, 0.15, reads.__getitem__) == (2, 3, [1])
    assert column.walk_levels([0.12, 0.12, 0.12], 0.09, 0.15, reads.__getitem__) == (2, None, [])


def test_walk_levels_with_too_many_overruled_levels_fails():
    with pytest.raises(MeasureError):
        column.walk_levels([None] * 5, 0.09, 0.15, lambda index: (False, True), most=3)
