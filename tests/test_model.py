import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
import column  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = [-0.25 + 0.005 * n for n in range(101)]


# BUMP EQUATION

def test_delbruck_without_keep_alive_is_sech2():
    assert model.delbruck(0.0, 100e-9, 14.0, 0.0, 0.0) == pytest.approx(100e-9)
    # sech^2 falls to one half at 0.8814
    assert model.delbruck(0.8814 / 14.0, 100e-9, 14.0, 0.0, 0.0) == pytest.approx(50e-9, rel=1e-3)


def test_delbruck_keep_alive_sets_the_floor():
    assert model.delbruck(1.0, 100e-9, 14.0, 0.0, 5e-9) == pytest.approx(5e-9 * 405e-9 / 410e-9, rel=1e-3)


# FITS

def test_bump_fit_known_answer():
    currents = [model.delbruck(x, 132e-9, 14.5, 0.004, 6.3e-9) + model.delbruck(0.5, 132e-9, 14.5, 0.004, 6.3e-9)
                for x in SWEEP]
    peak, slope, centre, keep_alive = model.fit_bump(SWEEP, currents, lambda bump, x: bump(x) + bump(500.0))
    assert peak == pytest.approx(132e-9, rel=0.01)
    assert slope == pytest.approx(14.5, rel=0.01)
    assert centre == pytest.approx(0.004, abs=2e-4)
    assert keep_alive == pytest.approx(6.3e-9, rel=0.02)


def test_bump_fit_centre_keeps_its_sign():
    for shift in (0.006, -0.006):
        currents = [model.delbruck(x, 100e-9, 14.0, shift, 0.0) for x in SWEEP]
        assert model.fit_bump(SWEEP, currents)[2] == pytest.approx(shift, abs=2e-4)


def test_bump_fit_replica_shape():
    currents = [2 * model.delbruck(x, 139e-9, 15.2, 0.0, 6.5e-9) + 2 * model.delbruck(-x, 139e-9, 15.2, 0.0, 6.5e-9)
                for x in SWEEP]
    peak, slope, _, keep_alive = model.fit_bump(SWEEP, currents, lambda bump, x: 2 * bump(x) + 2 * bump(-x))
    assert peak == pytest.approx(139e-9, rel=0.01)
    assert slope == pytest.approx(15.2, rel=0.01)
    assert keep_alive == pytest.approx(6.5e-9, rel=0.02)


def test_bump_fit_rejects_bad_sweeps():
    with pytest.raises(MeasureError):
        model.fit_bump(SWEEP[:4], [1e-9] * 4)
    with pytest.raises(MeasureError):
        model.fit_bump(SWEEP, [1e-9 * n for n in range(101)])
    with pytest.raises(MeasureError):
        model.fit_bump(list(reversed(SWEEP)), [model.delbruck(x, 1e-7, 14.0, 0.0, 0.0) for x in SWEEP])


def test_line_and_load_known_answers():
    assert model.fit_line([0, 1, 2], [1.0, 3.0, 5.0]) == pytest.approx((2.0, 1.0))
    currents = [5e-9 * (1 + n / 20) for n in range(41)]
    slope, at_10n = model.fit_load(currents, [0.225 + 0.033 * math.log(i / 10e-9) for i in currents])
    assert slope == pytest.approx(0.033)
    assert at_10n == pytest.approx(0.225)


def test_load_fit_rejects_a_falling_drop_and_bad_currents():
    currents = [5e-9 * (1 + n / 20) for n in range(41)]
    with pytest.raises(MeasureError):
        model.fit_load(currents, [0.3 - 0.033 * math.log(i / 10e-9) for i in currents])
    with pytest.raises(MeasureError):
        model.fit_load([0.0, 1e-9], [0.2, 0.3])


def test_interpolate_inside_only():
    assert model.interpolate([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        model.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)


# MODEL OUTPUT

def test_parse_model_known_answer():
    text = "model_pp_mv = 120.927\nmodel_mm_mv = 119.986\nmodel_pm_mv = 120.459\nmodel_mp_mv = -3.5\n"
    assert model.parse_model(text) == {"pp": 120.927, "mm": 119.986, "pm": 120.459, "mp": -3.5}


@pytest.mark.parametrize("text", [
    "model_pp_mv = 120.9\nmodel_mm_mv = 119.9\nmodel_pm_mv = 120.4\n",
    "model_pp_mv = 120.9\nmodel_pp_mv = 121.0\nmodel_mm_mv = 1\nmodel_pm_mv = 1\nmodel_mp_mv = 1\n",
    "error: pp reads 1 at 0 mV and 1 at 300 mV, no threshold between\n",
    "",
])
def test_parse_model_rejects_missing_doubled_or_failed(text):
    with pytest.raises(MeasureError):
        model.parse_model(text)


def test_params_text_needs_every_parameter():
    with pytest.raises(MeasureError):
        model.params_text({"Vdd": 1.2}, "a test")


# MODEL EQUATIONS IN ICARUS

def ideal(**changes):
    """A column whose pixel and replica bumps, followers and loads are equal, with no offsets."""
    params = {"Vdd": 1.2, "SenseFloor": 0.5, "PixelGain": 0.87, "PixelOffset": -0.32, "ReplicaGain": 0.87,
              "ReplicaOffset": -0.32, "ProgA": 1.1, "ProgB": 0.98, "IdleLeak": 0.0, "LoadSlope": 0.033,
              "LoadBlAt10n": 0.225, "LoadBlrAt10n": 0.225, "ComparatorOffset": 0.0, "LatchDelay": 1.0}
    for prefix in ("Upper", "Left", "Replica"):
        params.update({f"{prefix}Peak": 130e-9, f"{prefix}Slope": 14.5, f"{prefix}Centre": 0.0,
                       f"{prefix}KeepAlive": 0.0})
    params.update(changes)
    return params


def model_run(tmp_path, params):
    path = tmp_path / "column_params.sv"
    path.write_text(model.params_text(params, "a test"))
    return model.model_thresholds(tmp_path, path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="the model runs in Icarus")
def test_model_threshold_is_the_programmed_difference(tmp_path):
    found = model_run(tmp_path, ideal())
    for sign in ("pp", "mm", "pm", "mp"):
        assert found[sign] == pytest.approx(120.0, abs=0.2)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="the model runs in Icarus")
def test_model_threshold_falls_with_more_replica_current(tmp_path):
    # 2 I0 sech^2(s g d) = 2 I0 sech^2(s g dVp) at twice the replica's peak
    gain, slope = 0.87, 14.5
    half = 1 / math.cosh(slope * gain * 0.12) ** 2
    expected = math.acosh(1 / math.sqrt(2 * half)) / (slope * gain) * 1e3
    found = model_run(tmp_path, ideal(ReplicaPeak=260e-9))
    assert found["pp"] == pytest.approx(expected, abs=0.3)
    assert found["pp"] < 110


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="the model runs in Icarus")
def test_model_comparator_offset_moves_the_threshold_both_ways(tmp_path):
    # an offset of +n UT ln 2 at the preamp asks for half the bitline current
    shift = 0.033 * math.log(2)
    higher = model_run(tmp_path, ideal(ComparatorOffset=shift))["pp"]
    lower = model_run(tmp_path, ideal(ComparatorOffset=-shift))["pp"]
    assert higher > 125 and lower < 115


# OPERATING POINT FOR NODESETS

def test_rest_voltages_known_answer():
    voltages = column.rest_voltages(CASES / "rest_op_ascii.txt")
    assert voltages == {"vdd": pytest.approx(1.2), "xs.vbnc": pytest.approx(0.181457),
                        "xs.xbcb.xu8_xbu_tail": pytest.approx(1.1305)}


def test_rest_voltages_rejects_garbled_or_missing(tmp_path):
    with pytest.raises(MeasureError):
        column.rest_voltages(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text((CASES / "rest_op_ascii.txt").read_text().replace("1.814570000000000e-01", "zero"))
    with pytest.raises(MeasureError):
        column.rest_voltages(garbled)
