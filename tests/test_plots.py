import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

EXTRACTED = "extracted bump column, other blocks schematic"


def case(name):
    return (CASES / name).read_text()


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# RUN FOLDER NAMES

def test_threshold_folder_name():
    assert plots.point_of_folder("tt_temp_-40.0_vdd_1.08") == ("tt", -40.0, 1.08)
    assert plots.point_of_folder("ss_cold_temp_85_vdd_1.32") == ("ss_cold", 85.0, 1.32)


def test_folder_and_values_place_agree():
    assert plots.point_of_where("ff_hot temp=-40 vdd=1.32") == plots.point_of_folder("ff_hot_temp_-40.0_vdd_1.32")


@pytest.mark.parametrize("name", ["tt_temp_x_vdd_1.08", "tt_vdd_1.08_temp_-40", "tt_temp_-40.0", "tt_temp_-40_vdd_1.08_seed_3"])
def test_garbled_folder_name_fails(name):
    with pytest.raises(plots.PlotError):
        plots.point_of_folder(name)


def test_sample_folder_name():
    assert plots.sample_of_folder("tt_sample_17") == ("tt", 17)
    with pytest.raises(plots.PlotError):
        plots.sample_of_folder("tt_seed_17")


# BENCH OUTPUT

def test_four_thresholds_in_order_with_sign():
    assert plots.threshold_signs(case("plots_threshold.log"), "case") == [119.18, -3.5, 121.04, 120.5]


def test_partial_threshold_run_fails():
    with pytest.raises(plots.PlotError, match="not a figure"):
        plots.threshold_signs(case("plots_threshold_partial.log"), "case")


def test_three_thresholds_fail():
    with pytest.raises(plots.PlotError, match="3 thr_mv"):
        plots.threshold_signs("thr_mv = 1\nthr_mv = 2\nthr_mv = 3\n", "case")


def test_garbled_threshold_fails():
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.threshold_signs(case("plots_threshold_garbled.log"), "case")


def test_nan_threshold_fails():
    with pytest.raises(plots.PlotError, match="finite"):
        plots.figures("thr_mv = nan\n", "case")


def test_sample_threshold():
    assert plots.sample_threshold(case("plots_sigma.log"), "case") == pytest.approx(122.90)
    with pytest.raises(plots.PlotError):
        plots.sample_threshold("dc_pp_mv = 122.90\n", "case")
    with pytest.raises(plots.PlotError):
        plots.sample_threshold("thr_mv = 122.90\nthr_mv = 122.91\n", "case")


# STATISTICS

def test_band_either_order():
    assert plots.band([101.5, 99.0, 100.0, 98.5]) == pytest.approx((98.5, 100.0, 101.5))
    assert plots.band([98.5, 100.0, 99.0, 101.5]) == pytest.approx((98.5, 100.0, 101.5))
    assert plots.band([-2.0, 3.0]) == pytest.approx((-2.0, 0.5, 3.0))


def test_sigma_as_signoff_gives_it():
    # the two samples of a partial run, whose values.csv gives 4.108290398693843
    mean, sigma = plots.spread([122.90, 117.09])
    assert mean == pytest.approx(119.995)
    assert sigma == pytest.approx(4.108290398693843, abs=1e-9)


def test_one_sample_has_no_sigma():
    with pytest.raises(plots.PlotError):
        plots.spread([122.90])


# VALUES TABLE

def test_values_table():
    rows = plots.read_values(case("plots_values.csv"), "case")
    assert [row["row"] for row in rows] == ["threshold", "threshold", "threshold_sigma", "decision_time"]
    assert rows[2]["where"] == "tt, sigma of 2 samples"
    assert rows[1]["value"] == pytest.approx(119.62)


def test_values_table_garbled():
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_values("row,where,value\nthreshold,tt,1\n", "case")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_values("row,where,value,unit,netlist\nthreshold,tt,fast,mV,layout\n", "case")
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_values("row,where,value,unit,netlist\nthreshold,tt,1.0,mV\n", "case")


def test_netlist_words_from_the_run_netlists():
    extracted = ["biasgen.schematic.spice", "bumpcol.spice", "comparator.schematic.spice"]
    schematic = ["biasgen.schematic.spice", "bumpcol.schematic.spice"]
    assert plots.netlist_words(extracted) == EXTRACTED
    assert plots.netlist_words(schematic) == "all blocks schematic"
    with pytest.raises(plots.PlotError):
        plots.netlist_words(["biasgen.schematic.spice"])
    with pytest.raises(plots.PlotError):
        plots.netlist_words(["bumpcol.spice", "bumpcol.schematic.spice"])


def test_trace_with_bitlines():
    trace = plots.read_trace(case("plots_trace_8.dat"), "case")
    assert set(trace) == {"time", *plots.VECTORS}
    assert trace["time"] == pytest.approx([0.0, 2e-11, 4e-11])
    assert trace["out"] == pytest.approx([-0.005, 0.005, 0.015])
    assert trace["BL"] == pytest.approx([0.61, 0.60, 0.59])
    assert trace["BLR"] == pytest.approx([0.6, 0.6, 0.6])


def test_trace_before_bitlines():
    trace = plots.read_trace(case("plots_trace_6.dat"), "case")
    assert "BL" not in trace and "BLR" not in trace
    assert trace["out"] == pytest.approx([-0.005, 0.005, 0.015])


def test_trace_garbled():
    with pytest.raises(plots.PlotError, match="time scale"):
        plots.read_trace(case("plots_trace_skewed.dat"), "case")
    lines = case("plots_trace_8.dat").splitlines()
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_trace("\n".join(lines[:2] + [lines[2].rsplit(None, 2)[0]]), "case")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_trace(lines[0] + "\n" + lines[1].replace("6.0000000000e-01", "6.0e-01x"), "case")
    with pytest.raises(plots.PlotError, match="backwards"):
        plots.read_trace("\n".join([lines[1], lines[0]]), "case")
    with pytest.raises(plots.PlotError, match="data lines"):
        plots.read_trace(lines[0], "case")


# LIMITS

def test_committed_limits():
    setup = plots.read_limits(plots.LIMITS.read_text())
    assert len(setup["points"]) == 12
    assert ("ss_cold", -40.0, 1.08) in setup["points"]
    assert setup["limits"] == {"spec": (90, 150), "stretch": (105, 135)}
    assert setup["samples"] == 40


# RUN FOLDERS

def threshold_run(folder, setup, skip=()):
    lines = ["row,where,value,unit,netlist"]
    for index, (corner, temp, vdd) in enumerate(setup["points"]):
        if (corner, temp, vdd) in skip:
            continue
        values = [100.0 + index, 100.5 + index, 99.5 + index, 100.0 + index]
        write(folder / "spec" / "threshold" / f"{corner}_temp_{temp}_vdd_{vdd}" / "command.log",
              "".join(f"thr_mv = {value:.2f}\n" for value in values))
        lines += [f"threshold,{corner} temp={temp:g} vdd={vdd},{value},mV,configured" for value in dict.fromkeys(values)]
    write(folder / "spec" / "values.csv", "\n".join(lines) + "\n")
    return plots.read_values((folder / "spec" / "values.csv").read_text(), "case")


def test_full_threshold_run(tmp_path):
    setup = plots.read_limits(plots.LIMITS.read_text())
    rows = threshold_run(tmp_path, setup)
    found = plots.collect_thresholds(tmp_path, setup, rows, plots.Gaps(False))
    assert len(found) == 12
    assert found[("tt", -40.0, 1.08)] == [100.0, 100.5, 99.5, 100.0]


def test_eleven_threshold_points_fail(tmp_path):
    setup = plots.read_limits(plots.LIMITS.read_text())
    rows = threshold_run(tmp_path, setup, skip=[("ff_hot", 85.0, 1.32)])
    with pytest.raises(plots.PlotError, match="ff_hot 85 C 1.32 V"):
        plots.collect_thresholds(tmp_path, setup, rows, plots.Gaps(False))
    gaps = plots.Gaps(True)
    assert len(plots.collect_thresholds(tmp_path, setup, rows, gaps)) == 11
    assert gaps.items == ["no thresholds at ff_hot 85 C 1.32 V"]


def settings_run(folder, setup, skip=()):
    for bench, setting in plots.SETTINGS.items():
        for index, corner in enumerate(setup["corners"]):
            if (bench, corner) in skip:
                continue
            values = [setting - 1.0 - index, setting - 1.0 - index, setting + index, setting + index]
            write(folder / "spec" / bench / corner / "command.log",
                  "".join(f"thr_mv = {value:.2f}\n" for value in values) + "flat_edges = 0\nnote: a note\n")


def test_settings_run(tmp_path):
    setup = plots.read_limits(plots.LIMITS.read_text())
    thresholds = plots.collect_thresholds(tmp_path, setup, threshold_run(tmp_path, setup), plots.Gaps(False))
    settings_run(tmp_path, setup)
    found = plots.collect_settings(tmp_path, setup, thresholds, plots.Gaps(False))
    assert len(found) == 12
    assert found[("ss_cold", 180)] == [178.0, 178.0, 181.0, 181.0]
    assert plots.band(found[("ff_hot", 90)]) == (87.0, 89.5, 92.0)
    # the 120 mV bar pools the threshold bench's four points of the corner
    assert len(found[("tt", 120)]) == 16


def test_settings_run_missing_a_corner_fails(tmp_path):
    setup = plots.read_limits(plots.LIMITS.read_text())
    thresholds = plots.collect_thresholds(tmp_path, setup, threshold_run(tmp_path, setup), plots.Gaps(False))
    settings_run(tmp_path, setup, skip=[("setting150", "ff_hot")])
    with pytest.raises(plots.PlotError, match="setting150"):
        plots.collect_settings(tmp_path, setup, thresholds, plots.Gaps(False))
    gaps = plots.Gaps(True)
    assert len(plots.collect_settings(tmp_path, setup, thresholds, gaps)) == 11
    assert len(gaps.items) == 1


def test_stale_values_table_fails(tmp_path):
    setup = plots.read_limits(plots.LIMITS.read_text())
    rows = threshold_run(tmp_path, setup)
    rows[0]["value"] += 1.0
    with pytest.raises(plots.PlotError, match="disagrees"):
        plots.collect_thresholds(tmp_path, setup, rows, plots.Gaps(False))


def test_sample_without_threshold_fails(tmp_path):
    setup = dict(plots.read_limits(plots.LIMITS.read_text()), samples=3)
    for seed, text in ((1, "thr_mv = 120.0\n"), (2, "thr_mv = 118.0\n"), (3, "dc_pp_mv = 119.0\n")):
        write(tmp_path / "spec" / "sigma" / f"tt_sample_{seed}" / "command.log", text)
    rows = [{"row": "threshold_sigma", "where": "tt, sigma of 3 samples", "value": 1.0, "unit": "mV", "netlist": "configured"}]
    with pytest.raises(plots.PlotError, match="0 thr_mv"):
        plots.collect_sigma(tmp_path, setup, rows, plots.Gaps(False))


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "nowhere"), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("plots: no run folder") and "\n" not in error
