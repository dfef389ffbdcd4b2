import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
import column  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_decision import latch_read  # noqa: E402

VDD = 1.2
# clocked thresholds of the fake column, each sign a little apart so that a mix-up shows
OFFSETS = {"pp": 0.0, "mm": 0.002, "pm": -0.003, "mp": 0.004}


# SWEEP WINDOW

def test_setting_sweep_known_answers():
    assert column.setting_sweep(0) == pytest.approx((0.03, 0.14, 0.01))
    assert column.setting_sweep(2) == pytest.approx((0.09, 0.20, 0.01))
    assert column.setting_sweep(3) == pytest.approx((0.12, 0.23, 0.01))
    assert column.setting_sweep(1) == pytest.approx(column.SWEEP)


def test_setting_sweep_holds_the_rows_limits():
    for code, setting in enumerate(column.SETTINGS):
        low, high, step = column.setting_sweep(code)
        assert low < 0.75 * setting and 1.25 * setting < high
        assert step == pytest.approx(0.01)


@pytest.mark.parametrize("code", [-1, 4, None, "1", True])
def test_setting_sweep_garbled_code_fails(code):
    with pytest.raises(MeasureError):
        column.setting_sweep(code)


# FLAT AREAS AND ONE-AXIS STEPS

def test_no_edge_levels_known_answer():
    cases = column.no_edge_levels(VDD)
    assert cases["flat"] == {"flat_reset": {"T": 1.2, "U": 1.2, "L": 1.2},
                             "flat_low": pytest.approx({"T": 1.0, "U": 1.0, "L": 1.0})}
    steps = cases["step"]
    assert steps["u_brighter"] == pytest.approx({"T": 1.2, "U": 1.0, "L": 1.2})
    assert steps["u_darker"] == pytest.approx({"T": 1.0, "U": 1.2, "L": 1.0})
    assert steps["l_brighter"] == pytest.approx({"T": 1.2, "U": 1.2, "L": 1.0})
    assert steps["l_darker"] == pytest.approx({"T": 1.0, "U": 1.0, "L": 1.2})


def test_no_edge_steps_move_one_axis_alone():
    for label, levels in column.no_edge_levels(VDD, 0.15)["step"].items():
        differences = sorted([abs(levels["T"] - levels["U"]), abs(levels["T"] - levels["L"])])
        assert differences == pytest.approx([0.0, 0.15])
        assert max(levels.values()) == VDD
        # a brighter node lies below the other two, a darker one above
        moved = levels[label[0].upper()]
        others = [value for key, value in levels.items() if key != label[0].upper()]
        assert (moved < min(others)) == label.endswith("brighter")


@pytest.mark.parametrize("step", [0.0, -0.2, 1.2, 1.5])
def test_no_edge_levels_out_of_range_fails(step):
    with pytest.raises(MeasureError):
        column.no_edge_levels(VDD, step)


def test_count_edges_known_answer():
    groups = {"flat": ["flat_reset", "flat_low"], "step": ["u_brighter", "u_darker", "l_brighter", "l_darker"]}
    assert column.count_edges(groups, [False] * 6) == ({"flat": 0, "step": 0}, [])
    counts, edges = column.count_edges(groups, [False, True, False, True, True, False])
    assert counts == {"flat": 1, "step": 2} and edges == ["flat_low", "u_darker", "l_brighter"]
    counts, edges = column.count_edges(groups, [True, False, False, False, False, True])
    assert counts == {"flat": 1, "step": 1} and edges == ["flat_reset", "l_darker"]


@pytest.mark.parametrize("bits", [[False] * 5, [False] * 7, [], [False, None, False, False, False, False],
                                  [False, 1, False, False, False, False]])
def test_count_edges_missing_or_garbled_fails(bits):
    groups = {"flat": ["flat_reset", "flat_low"], "step": ["u_brighter", "u_darker", "l_brighter", "l_darker"]}
    with pytest.raises(MeasureError):
        column.count_edges(groups, bits)


# FAKE COLUMN

def wave(bit, clock, stop, settle=None):
    """A read's vectors: EDGE, clock, ln, lp, VBNC, preamp output, BL and BLR; the latch falls 1 ns after the clock's midpoint.

    Without a clock it is an unclocked trace whose preamp output comes right settle after EN.
    """
    stop = column.T_READ + stop
    times = [n * 1e-9 for n in range(int(stop / 1e-9) + 2)]
    since = [t - column.T_READ for t in times]
    vbnc = [0.3] * len(times)
    if clock is None:
        out = [(0.05 if bit else -0.05) * (1 if t >= settle else -1) for t in since]
        flat = [0.0] * len(times)
        return [times, flat, flat, [VDD] * len(times), [VDD] * len(times), vbnc, out, flat, flat]
    return latch_read(times, column.T_READ + clock, bit, vbnc, [0.05 if bit else -0.05] * len(times))


class FakeColumn:
    """A column whose threshold at code c is SETTINGS[c] plus the sign's offset, read ideally.

    Reads by levels follow `rule`, which takes |T-U| and |T-L|; None leaves the latch unresolved.
    """

    def __init__(self, code, rule=None, settle=300e-9):
        self.code, self.vdd, self.rule, self.settle = code, VDD, rule, settle
        self.word_ahead, self.refuse_fallback, self.options = True, False, column.OPTIONS
        self.sweeps_asked, self.names, self.points = [], [], []

    def thr(self, sign):
        return column.SETTINGS[self.code] + OFFSETS[sign]

    def sweeps(self, name, cases, sweep=column.SWEEP, levels=None, flat=False):
        self.sweeps_asked.append(sweep)
        count = round((sweep[1] - sweep[0]) / sweep[2]) + 1
        d = [sweep[0] + index * sweep[2] for index in range(count)]
        return {label: [d, [x - self.thr(sign) for x in d], d, d] for label, (sign, level) in cases.items()}

    def rest_point(self, name):
        self.points.append((name, self.word_ahead, self.refuse_fallback))

    def reads(self, name, reads):
        self.names.append(name)
        waves = []
        for read in reads:
            if "levels" in read:
                levels = read["levels"]
                bit = self.rule(abs(levels["T"] - levels["U"]), abs(levels["T"] - levels["L"]))
                if bit is None:
                    flat = wave(False, read["clock"], read["stop"])
                    flat[3] = flat[4] = [VDD / 2] * len(flat[0])
                    waves.append(flat)
                    continue
            else:
                bit = read["d"] > self.thr(read["sign"])
            waves.append(wave(bit, read["clock"], read["stop"], self.settle))
        return waves


def bump_rule(setting):
    """Edge where both differences pass the setting, as the two-bump sum does in a linear picture."""
    return lambda upper, left: upper > setting and left > setting


def test_no_edge_bench_known_answer():
    lines = column.no_edge_bench(FakeColumn(0, bump_rule(0.09)))
    assert lines[:2] == ["flat_edges = 0", "step_edges = 0"]
    assert lines[2].startswith("note:") and lines[2].endswith("reads with an edge: none")


def test_no_edge_bench_counts_a_one_axis_edge():
    # a rule that takes one difference alone calls every step an edge, and no flat area
    lines = column.no_edge_bench(FakeColumn(0, lambda upper, left: max(upper, left) > 0.09))
    assert lines[:2] == ["flat_edges = 0", "step_edges = 4"]
    assert "u_brighter, u_darker, l_brighter, l_darker" in lines[2]
    lines = column.no_edge_bench(FakeColumn(0, lambda upper, left: upper > 0.09 and left < 0.01))
    assert lines[:2] == ["flat_edges = 0", "step_edges = 2"]
    assert lines[2].endswith("u_brighter, u_darker")


def test_no_edge_bench_unresolved_or_missing_read_fails():
    with pytest.raises(MeasureError):
        column.no_edge_bench(FakeColumn(0, lambda upper, left: None if upper > 0.1 else False))

    class Short(FakeColumn):
        def reads(self, name, reads):
            return super().reads(name, reads)[:-1]

    with pytest.raises(MeasureError):
        column.no_edge_bench(Short(0, bump_rule(0.09)))


# FOUR SIGNS

def result(thr):
    return {"thr": thr, "dc": thr - 0.001, "low": thr - 0.003, "high": thr + 0.003}


def test_threshold_lines_all_four_in_sign_order():
    found = {"pp": result(0.091), "mm": result(0.092), "pm": result(0.088), "mp": result(0.095)}
    for results in (found, dict(reversed(list(found.items())))):
        lines, failed = column.threshold_lines(results)
        assert not failed
        assert [line for line in lines if line.startswith("thr_mv")] == [
            "thr_mv = 91.00", "thr_mv = 92.00", "thr_mv = 88.00", "thr_mv = 95.00"]
        assert "dc_pm_mv = 87.00" in lines and "low_mp_mv = 92.00" in lines and "high_mp_mv = 98.00" in lines


def test_threshold_lines_missing_sign_fails():
    partial = {"pp": result(0.091), "mm": MeasureError("no bracket"), "pm": result(0.088), "mp": result(0.095)}
    lines, failed = column.threshold_lines(partial)
    assert failed and not any(line.startswith("thr_mv =") for line in lines)
    assert "thr_partial_pp_mv = 91.00" in lines and "thr_mv (mm) not measured: no bracket" in lines
    lines, failed = column.threshold_lines({sign: result(0.09) for sign in ("pp", "mm", "pm")})
    assert failed and not any(line.startswith("thr_mv =") for line in lines)


# WHOLE BENCHES ON THE FAKE COLUMN

def figures(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} =")]


def test_setting90_bench(capsys):
    fake = FakeColumn(0, bump_rule(0.09))
    assert not column.setting_bench(fake, flat_and_steps=True)
    text = capsys.readouterr().out
    assert fake.sweeps_asked == [column.setting_sweep(0)]
    assert figures(text, "thr_mv") == pytest.approx([90.0, 92.0, 87.0, 94.0])
    assert figures(text, "flat_edges") == [0] and figures(text, "step_edges") == [0]
    assert not figures(text, "time_ns")


def test_setting180_bench_times_the_decision_from_word(capsys):
    fake = FakeColumn(3, settle=620e-9)
    assert not column.setting_bench(fake, decision=True)
    text = capsys.readouterr().out
    assert fake.sweeps_asked == [column.setting_sweep(3)]
    assert figures(text, "thr_mv") == pytest.approx([180.0, 182.0, 177.0, 184.0])
    assert fake.points == [("decision_word_rest", False, True)]
    # the first cycle after EQ from which the output stays right, plus the latch's 1 ns
    assert figures(text, "time_ns") == pytest.approx([700.0 + 1.0], abs=0.2)
    assert "180.00 mV" in text and not figures(text, "time_en_ns") and not figures(text, "flat_edges")


def test_setting_bench_without_pp_fails_its_decision(capsys):
    class NoPlus(FakeColumn):
        def sweeps(self, name, cases, sweep=column.SWEEP, levels=None, flat=False):
            data = super().sweeps(name, cases, sweep, levels, flat)
            data["pp"][1] = [-1.0] * len(data["pp"][1])
            return data

    assert column.setting_bench(NoPlus(3), decision=True)
    text = capsys.readouterr().out
    assert "time_ns not measured" in text and not figures(text, "thr_mv")
