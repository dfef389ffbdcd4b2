import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "crossings"))
import limits  # noqa: E402
import pattern  # noqa: E402
import slice_post  # noqa: E402
import slice_tol  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# DECISION CONTOUR

def test_contour_passes_through_the_threshold():
    for temp in (-40, 27, 85):
        assert not pattern.is_edge(119.5, 119.5, temp)
        assert pattern.is_edge(120.5, 120.5, temp)


def test_contour_asymptote_at_typical():
    # about 89 mV on one axis when the other difference is large, at 27 C
    assert not pattern.is_edge(300, 87, 27) and pattern.is_edge(300, 92, 27)


def test_contour_asymptote_moves_with_temperature():
    # a wider sech^2 when hot pulls the asymptote down: 79 mV at 85 C, 98 mV at -40 C
    assert pattern.is_edge(300, 82, 85) and not pattern.is_edge(300, 82, -40)
    assert not pattern.is_edge(300, 76, 85) and pattern.is_edge(300, 100, -40)


def test_one_axis_step_is_never_an_edge():
    for temp in (-40, 27, 85):
        assert not pattern.is_edge(400, 0, temp) and not pattern.is_edge(0, 400, temp)


# RULE

def test_rule_known_answers():
    assert pattern.rule(0, 200, 200) == 1
    assert pattern.rule(0, 200, 0) == 0
    assert pattern.rule(0, 60, 60) == 0
    assert pattern.rule(0, 120, 120) is None


def test_rule_inside_the_band_gives_no_bit():
    assert pattern.rule(0, 100, 300) is None
    assert pattern.rule(0, 300, 155) is None
    assert pattern.rule(0, 300, 165) == 1


def test_rule_contour_margin():
    # 200/200 keeps 80 mV to the contour, 160/160 only 40 at the band's edge, 150/150 lies inside it
    assert pattern.rule(0, 161, 161) == 1
    assert pattern.rule(0, 158, 158) is None
    # a small difference beside a large one: 40 mV from an 89 mV asymptote at 27 C
    assert pattern.rule(0, 200, 40) == 0
    assert pattern.rule(0, 200, 60) is None


def test_rule_is_the_same_in_both_orders_and_signs():
    for t, u, l in ((0, 200, 35), (0, 35, 200), (100, 290, 65), (0, 170, 175)):
        assert pattern.rule(t, u, l) == pattern.rule(t, l, u)
        assert pattern.rule(t, u, l) == pattern.rule(-t, -u, -l)


def test_rule_follows_the_corner_temperature():
    assert pattern.rule(0, 200, 50, -40) == 0
    assert pattern.rule(0, 200, 50, 85) is None


def test_contour_distance_known_answer():
    # equal differences: the distance is how far past 120 mV they sit
    assert pattern.contour_distance(180, 180) == pytest.approx(60, abs=0.1)
    assert pattern.contour_distance(60, 60) == pytest.approx(60, abs=0.1)


# PATTERN AND ITS CALIBRATED DROPS

def drop_table(corners):
    lines = []
    for name, (temp, drops) in corners.items():
        lines.append(f"* corner {name} temp {temp}")
        lines += [f"* drop {name} row {r} {a:.1f} {b:.1f}" for r, (a, b) in enumerate(drops)]
    return "\n".join(lines) + "\n"


def scaled(gain):
    return [(a * gain, b * gain) for a, b in pattern.DROPS]


def test_pattern_follows_the_rule_at_every_calibrated_corner():
    corners = pattern.corner_drops()
    assert set(corners) == {"tt", "ss_cold", "ff_hot"}
    assert pattern.check(corners) == []


def test_pattern_has_both_signs_on_both_axes():
    signs = set()
    for r in range(1, pattern.ROWS):
        t, u, l = pattern.DROPS[r][1], pattern.DROPS[r - 1][1], pattern.DROPS[r][0]
        signs.add((pattern.EXPECTED[r], (u > t) - (u < t), (l > t) - (l < t)))
    assert {(1, 1, 1), (1, -1, -1), (0, 1, 1), (0, -1, -1), (0, 1, -1), (0, -1, 1)} <= signs


def test_check_finds_a_corner_with_too_little_gain():
    corners = {"tt": (27, scaled(1.0)), "weak": (-40, scaled(0.85))}
    bad = pattern.check(corners)
    assert ("tt", 7) not in bad and ("weak", 7) in bad


def test_check_finds_a_wrong_expected_bit(monkeypatch):
    expected = list(pattern.EXPECTED)
    expected[8] = 1
    monkeypatch.setattr(pattern, "EXPECTED", expected)
    assert pattern.check({"tt": (27, scaled(1.0))}) == [("tt", 8)]


def test_drop_table_round_trip():
    corners = {"tt": (27.0, scaled(1.0)), "ff_hot": (85.0, scaled(1.03))}
    read = pattern.corner_drops(drop_table(corners))
    assert read["ff_hot"][0] == 85.0
    assert read["ff_hot"][1][7] == pytest.approx((pattern.DROPS[7][0] * 1.03, pattern.DROPS[7][1] * 1.03), abs=0.06)


def test_drop_table_missing_or_garbled_fails():
    text = drop_table({"tt": (27.0, scaled(1.0))})
    with pytest.raises(ValueError):
        pattern.corner_drops("")
    with pytest.raises(ValueError):
        pattern.corner_drops(text.replace("* drop tt row 5 ", "* drop tt row x5 "))
    with pytest.raises(ValueError):
        pattern.corner_drops(text + "* drop ss_cold row 1 0.0 0.0\n")


# CALIBRATION

def test_levels_from_log():
    text = "level0 = 1.161\nlevel1               =  1.1500e+00\n"
    assert pattern.levels_from_log(text, 2) == [1.161, 1.15]


def test_levels_from_log_missing_twice_or_garbled_fails():
    with pytest.raises(ValueError):
        pattern.levels_from_log("level0 = 1.16\n", 2)
    with pytest.raises(ValueError):
        pattern.levels_from_log("level0 = 1.16\nlevel0 = 1.15\n", 1)
    with pytest.raises(ValueError):
        pattern.levels_from_log("level0 = failed\n", 1)


def test_interpolate():
    assert pattern.interpolate([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(ValueError):
        pattern.interpolate([0, 1, 2], [0, 10, 30], 2.5)


def test_conversion_gain_known_answer():
    # 100 fF gives 1.60 uV per electron
    capacitance = 100e-15
    drops = [current * (pattern.CLOCK - pattern.RELEASE) / capacitance * 1e3 for current in pattern.CURRENTS]
    assert pattern.conversion_gain(pattern.CURRENTS, drops) == pytest.approx(1.602, abs=0.002)


# EDGE BITS OF A RUN

def test_slice_post_counts_wrong_bits(tmp_path, monkeypatch, capsys):
    levels = [1.2 * bit for bit in pattern.EXPECTED[1:]]
    levels[6] = 1.2 - levels[6]
    (tmp_path / "run.log").write_text("".join(f"bit{r} = {level}\n" for r, level in enumerate(levels, 1)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    slice_post.main()
    out = capsys.readouterr().out
    assert "bit_errors = 1" in out and "wrong rows: 7" in out


def test_slice_post_garbled_log_gives_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("bit1 = 0\nbit2 = nan?\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    slice_post.main()
    assert "bit_errors =" not in capsys.readouterr().out


# TOLERANCE BENCH

SLICE_OPTIONS = "reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2"


def test_tolerance_triples_of_a_known_row():
    triples = slice_tol.pattern_triples("tt", (CASES / "tol_pattern.inc").read_text())
    assert [row for row, _, _ in triples] == list(range(1, 16))
    row, levels, expected = triples[7]
    # dark level 1.161 V; T is B8 (205 mV down), U is B7 (240 mV down), L is A8 (25 mV down)
    assert row == 8 and expected == 0
    assert levels["T"] == pytest.approx(0.956, abs=1e-6)
    assert levels["U"] == pytest.approx(0.921, abs=1e-6)
    assert levels["L"] == pytest.approx(1.136, abs=1e-6)
    assert triples[6][2] == 1


def test_tolerance_triples_follow_the_corner():
    text = (CASES / "tol_pattern.inc").read_text()
    levels = slice_tol.pattern_triples("ss_cold", text)[7][1]
    assert levels["T"] == pytest.approx(1.0586 - 0.1946, abs=1e-6)
    with pytest.raises(MeasureError):
        slice_tol.pattern_triples("ff_hot", text)


def test_tolerance_triples_without_dark_level_or_drops_fail():
    text = (CASES / "tol_pattern.inc").read_text()
    with pytest.raises(MeasureError):
        slice_tol.pattern_triples("tt", "\n".join(line for line in text.splitlines() if "dark level" not in line))
    with pytest.raises(MeasureError):
        slice_tol.pattern_triples("tt", text.replace("* drop tt row 5 ", "* drop tt row x5 "))
    with pytest.raises(MeasureError):
        slice_tol.dark_levels(text.replace("1.1610 V", "1.1x10 V"))


def test_tolerance_reads_follow_the_sequencer():
    triples = slice_tol.pattern_triples("tt", (CASES / "tol_pattern.inc").read_text())
    reads = slice_tol.pattern_reads(triples)
    assert len(reads) == 15
    assert reads[0]["clock"] == pytest.approx(1.7e-6) and reads[0]["stop"] == pytest.approx(1.905e-6)
    assert reads[7]["levels"] is triples[7][1]


def test_tightened_options_known_answer():
    tight = slice_tol.tightened(SLICE_OPTIONS, 10)
    assert tight == "reltol=0.0001 abstol=1e-13 vntol=1e-07 method=gear maxord=2"


def test_tightened_options_missing_twice_or_garbled_fail():
    with pytest.raises(MeasureError):
        slice_tol.tightened("reltol=1e-3 abstol=1e-12 method=gear", 10)
    with pytest.raises(MeasureError):
        slice_tol.tightened(SLICE_OPTIONS + " reltol=1e-4", 10)
    with pytest.raises(MeasureError):
        slice_tol.tightened("reltol=1e-3 abstol=small vntol=1e-6", 10)


def test_slice_options_takes_the_one_option_line():
    assert slice_tol.slice_options(f"title\n.option {SLICE_OPTIONS}\n.end\n") == SLICE_OPTIONS
    with pytest.raises(MeasureError):
        slice_tol.slice_options("title\n.end\n")
    with pytest.raises(MeasureError):
        slice_tol.slice_options(f"title\n.option {SLICE_OPTIONS}\n.option klu\n")


def test_decision_of_recorded_reads():
    assert slice_tol.decision(read_table(CASES / "tol_read_edge.dat", 8), 1.2) == 1
    assert slice_tol.decision(read_table(CASES / "tol_read_no_edge.dat", 8), 1.2) == 0
    assert slice_tol.decision(read_table(CASES / "tol_read_undecided.dat", 8), 1.2) is None


def test_decision_of_garbled_short_or_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(CASES / "tol_read_garbled.dat", 8)
    with pytest.raises(MeasureError):
        read_table(tmp_path / "tol_bench_0.dat", 8)
    with pytest.raises(MeasureError):
        slice_tol.decision(read_table(CASES / "tol_read_short.dat", 8), 1.2)


def test_moved_bits_known_answer():
    bench = [0, 1, 0, 1, 0]
    assert slice_tol.moved_bits(bench, list(bench)) == 0
    assert slice_tol.moved_bits(bench, [0, 1, 1, 1, 0]) == 1
    assert slice_tol.moved_bits([1, 0, 0, 1, 0], [0, 1, 0, 1, 0]) == 2
    assert slice_tol.moved_bits([0, 1, 0, 1, 0], [1, 0, 0, 1, 0]) == 2


def test_undecided_read_counts_as_moved_and_wrong():
    assert slice_tol.moved_bits([0, None, 1], [0, 0, 1]) == 1
    assert slice_tol.moved_bits([0, 0, 1], [0, 0, None]) == 1
    assert slice_tol.wrong_bits([0, None, 1], [0, 0, 1]) == 1


def test_wrong_bits_at_both_tolerances_do_not_move():
    expected = [0, 1, 1, 0]
    both = [0, 0, 1, 0]
    assert slice_tol.moved_bits(both, list(both)) == 0
    assert slice_tol.wrong_bits(both, expected) == 1
    assert slice_tol.wrong_bits([1, 0, 0, 1], expected) == 4


def test_moved_and_wrong_bits_of_unequal_lengths_fail():
    with pytest.raises(MeasureError):
        slice_tol.moved_bits([0, 1], [0])
    with pytest.raises(MeasureError):
        slice_tol.moved_bits([], [])
    with pytest.raises(MeasureError):
        slice_tol.wrong_bits([0, 1, 0], [0, 1])


# CROSSING LIMITS

def test_crossing_limits_carry_the_projects_rows():
    project = tomllib.loads((ROOT / "signoff/sawgrass.limits.toml").read_text())
    crossing = tomllib.loads((ROOT / "crossings/crossings.limits.toml").read_text())
    assert crossing["spec"] == project["spec"]
    names = [corner["name"] for corner in crossing["corner"]]
    assert names == ["tt"] + [corner["name"] for corner in limits.CORNERS]


def test_without_corners_keeps_everything_else():
    text = ["kind = \"models\"", "", "# CORNERS", "# slow and fast", "", "[[corner]]", "name = \"tt\"",
            "vdd = 1.2", "", "[[corner]]", "name = \"ss\"", "", "# BINDING ROWS", "", "[[spec]]", "name = \"a\""]
    kept = limits.without_corners(text)
    assert kept == ["kind = \"models\"", "", "# BINDING ROWS", "", "[[spec]]", "name = \"a\""]
