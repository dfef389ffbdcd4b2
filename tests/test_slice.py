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
