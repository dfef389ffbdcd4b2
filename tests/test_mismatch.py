import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SEEDS = 6                       # tests/cases/mismatch_seed1.log to mismatch_seed6.log

spec = importlib.util.spec_from_file_location("mismatch", ROOT / "crossings" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def figures(*pairs):
    return {seed: {"thr_mv": thr, "dc_pp_mv": dc} for seed, (thr, dc) in enumerate(pairs, 1)}


# ONE SEED'S OUTPUT

def test_seed_figures():
    text = "thr_mv = 121.50\ndc_pp_mv = 119.25\nnote: 3 ngspice runs\n"
    assert mismatch.seed_figures(text, "case") == {"thr_mv": 121.5, "dc_pp_mv": 119.25}


@pytest.mark.parametrize("text, message", [
    ("thr_mv = 12x.5\ndc_pp_mv = 119.25\n", "not a number"),
    ("thr_mv = nan\ndc_pp_mv = 119.25\n", "not a finite number"),
    ("thr_mv = 121.50\n", "no dc_pp_mv"),
    ("dc_pp_mv = 119.25\n", "no thr_mv"),
    ("thr_mv not measured: no clocked edge up to 150.2 mV\n", "no thr_mv and no dc_pp_mv"),
    ("thr_mv = 121.50\nthr_mv = 121.50\ndc_pp_mv = 119.25\n", "twice"),
    ("", "no thr_mv"),
])
def test_garbled_or_missing_figure_fails(text, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.seed_figures(text, "case")


# STATISTICS

def test_spread_known_answer():
    # sample sigma sqrt(10); chi-square quantiles of 4 degrees of freedom 0.4844 and 11.143
    result = mismatch.spread([116.0, 118.0, 120.0, 122.0, 124.0])
    assert result["count"] == 5
    assert result["mean"] == pytest.approx(120.0)
    assert result["sigma"] == pytest.approx(3.1623, abs=1e-4)
    assert result["low"] == pytest.approx(1.8946, abs=1e-3)
    assert result["high"] == pytest.approx(9.0869, abs=1e-3)
    assert result["minus"] == pytest.approx(110.513, abs=1e-3)
    assert result["plus"] == pytest.approx(129.487, abs=1e-3)


def test_spread_of_one_value_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([120.0])


def test_apart_lists_both_directions_from_the_limit_on():
    found = mismatch.apart(figures((116.0, 121.0), (118.0, 118.0), (120.0, 115.5), (122.0, 116.0), (119.0, 114.51)))
    assert found == [(1, pytest.approx(-5.0)), (3, pytest.approx(4.5)), (4, pytest.approx(6.0))]


@pytest.mark.parametrize("pairs, seed, difference", [
    (((126.0, 120.0), (112.5, 120.0)), 2, -7.5),
    (((112.5, 120.0), (126.0, 120.0)), 1, -7.5),
    (((127.5, 120.0), (114.0, 120.0)), 1, 7.5),
    (((114.0, 120.0), (127.5, 120.0)), 2, 7.5),
])
def test_widest_in_both_orders(pairs, seed, difference):
    assert mismatch.widest(figures(*pairs)) == (seed, pytest.approx(difference))


def test_widest_of_nothing_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.widest({})


# LIMITS

def test_threshold_limits():
    assert mismatch.read_limits() == (90.0, 150.0)


def test_limits_without_threshold_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n[[spec]]\nname = "threshold_sigma"\nmax = 12\n')
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_limits(path)


# RUN FOLDERS

@pytest.fixture
def run(tmp_path):
    """A run folder laid out as signoff sim lays out its samples, from the case logs."""
    folder = tmp_path / "run"
    for seed in range(1, SEEDS + 1):
        sample = folder / "spec" / "sigma" / f"tt_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text((CASES / f"mismatch_seed{seed}.log").read_text())
    return folder


def test_run_folder_lists_every_failed_seed(run):
    found, failed = mismatch.read_run(run, "tt", 7)
    assert sorted(found) == [1, 2, 3, 4, 5]
    assert found[4] == {"thr_mv": 122.0, "dc_pp_mv": 116.0}
    assert sorted(failed) == [6, 7]
    assert "no thr_mv" in failed[6]
    assert "no output" in failed[7]


def test_report_of_a_run_with_failed_seeds(run, tmp_path, capsys):
    out = tmp_path / "summary.txt"
    assert mismatch.main([f"tt:{run}:7", "--out", str(out)]) == 1
    text = out.read_text()
    assert text == capsys.readouterr().out
    assert "tt: 7 seeds asked, 5 with both figures, 2 failed" in text
    assert "failed seed 6" in text and "failed seed 7" in text
    assert "3 seeds (2 above, 1 below)" in text
    assert "seed 1: -5.00 mV, below" in text and "seed 4: +6.00 mV, above" in text
    assert "seed 3: +4.50 mV, above" in text
    assert "widest clocked less DC: seed 4, +6.00 mV" in text
    assert "seeds that printed no figure: 2" in text
    clocked = next(line for line in text.splitlines() if "clocked thr_mv" in line).split()
    assert clocked[2:6] == ["5", "120.00", "3.16", "1.89"]
    assert clocked[-1] == "met"


def test_report_of_complete_seeds_passes(run, tmp_path):
    assert mismatch.main([f"tt:{run}:5", "--out", str(tmp_path / "summary.txt")]) == 0


def test_wrong_corner_name_finds_no_seed(run, tmp_path):
    assert mismatch.main([f"ff_hot:{run}:5", "--out", str(tmp_path / "summary.txt")]) == 1


def test_garbled_run_argument_fails():
    with pytest.raises(SystemExit):
        mismatch.main(["tt:build/mismatch/tt"])
