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

def pixel_sweep(peak=132e-9, slope=14.5, centre=0.004, keep_alive=6.3e-9, scale=1.0, mirror=False):
    """A unit's swept current: one bump and the other held at 500 mV."""
    def one(x):
        return model.delbruck(-x if mirror else x, peak, slope, centre, keep_alive)
    return [scale * (one(x) + model.delbruck(0.5, peak, slope, centre, keep_alive)) for x in SWEEP]


def pixel_fit(currents):
    return model.fit_bump(SWEEP, currents, lambda bump, x: bump(x) + bump(500.0))


def test_bump_fit_known_answer():
    peak, slope, centre, keep_alive = pixel_fit(pixel_sweep())
    assert peak == pytest.approx(132e-9, rel=1e-4)
    assert slope == pytest.approx(14.5, rel=1e-4)
    assert centre == pytest.approx(0.004, abs=1e-6)
    assert keep_alive == pytest.approx(6.3e-9, rel=1e-3)


def test_bump_fit_scales_with_the_data():
    # twice the current is twice the peak and keep-alive, with the same slope and centre
    peak, slope, centre, keep_alive = pixel_fit(pixel_sweep(scale=2.0))
    assert peak == pytest.approx(264e-9, rel=1e-4)
    assert keep_alive == pytest.approx(12.6e-9, rel=1e-3)
    assert slope == pytest.approx(14.5, rel=1e-4) and centre == pytest.approx(0.004, abs=1e-6)


def test_bump_fit_centre_keeps_its_sign():
    assert pixel_fit(pixel_sweep(mirror=True))[2] == pytest.approx(-0.004, abs=1e-6)
    for shift in (0.006, -0.006):
        currents = [model.delbruck(x, 100e-9, 14.0, shift, 0.0) for x in SWEEP]
        assert model.fit_bump(SWEEP, currents)[2] == pytest.approx(shift, abs=1e-6)


def test_bump_fit_rejects_a_negated_sweep():
    with pytest.raises(MeasureError):
        pixel_fit([-value for value in pixel_sweep()])


def test_bump_fit_rejects_bad_sweeps():
    with pytest.raises(MeasureError):
        model.fit_bump(SWEEP[:4], [1e-9] * 4)
    with pytest.raises(MeasureError):
        model.fit_bump(SWEEP, [1e-9 * n for n in range(101)])
    with pytest.raises(MeasureError):
        model.fit_bump(list(reversed(SWEEP)), [model.delbruck(x, 1e-7, 14.0, 0.0, 0.0) for x in SWEEP])
    with pytest.raises(MeasureError):
        model.fit_bump(SWEEP, pixel_sweep()[:-1])


def test_bump_fit_rejects_garbled_data():
    garbled = pixel_sweep()
    garbled[40] = float("nan")
    with pytest.raises(MeasureError):
        pixel_fit(garbled)
    # a square pulse is no bump
    with pytest.raises(MeasureError):
        model.fit_bump(SWEEP, [100e-9 if abs(x) < 0.05 else 1e-9 for x in SWEEP])


# REPLICA

def replica_sweep(peak=133.5e-9, slope=14.53, centre=0.12e-3, keep_alive=6.1e-9):
    return [2 * model.delbruck(x, peak, slope, centre, keep_alive) for x in SWEEP]


def test_replica_fit_known_answer():
    first = replica_sweep()
    second = replica_sweep()
    total = [a + b + 7e-12 for a, b in zip(first, second)]
    peak, slope, centre, keep_alive = model.fit_replica(SWEEP, first, second, total)
    assert peak == pytest.approx(133.5e-9, rel=1e-4)
    assert slope == pytest.approx(14.53, rel=1e-4)
    assert centre == pytest.approx(0.12e-3, abs=1e-6)
    assert keep_alive == pytest.approx(6.1e-9, rel=1e-3)


def test_replica_fit_centre_is_not_even():
    # a centre of either sign is found, which the sum of both signs could not tell apart
    for centre in (5e-3, -5e-3):
        first = replica_sweep(centre=centre)
        total = [2 * value for value in first]
        assert model.fit_replica(SWEEP, first, first, total)[2] == pytest.approx(centre, abs=1e-6)


@pytest.mark.parametrize("change", [{"centre": 2e-3}, {"peak": 140e-9}, {"slope": 15.2}])
def test_replica_fit_rejects_unequal_signs_in_both_orders(change):
    one, other = replica_sweep(), replica_sweep(**change)
    total = [a + b for a, b in zip(one, other)]
    with pytest.raises(MeasureError):
        model.fit_replica(SWEEP, one, other, total)
    with pytest.raises(MeasureError):
        model.fit_replica(SWEEP, other, one, total)


def test_replica_fit_rejects_switches_that_miss_the_line_current():
    first = replica_sweep()
    with pytest.raises(MeasureError):
        model.fit_replica(SWEEP, first, first, [3 * value for value in first])
    with pytest.raises(MeasureError):
        model.fit_replica(SWEEP, first, first[:-1], [2 * value for value in first])


def test_replica_switches_in_the_schematic():
    text = (Path(__file__).resolve().parent.parent / "ip" / "replica.sp").read_text()
    assert model.replica_switches(text, flat=False) == ["@n.xbc.xrep.xr1.xmo1.nsg13_lv_pmos[ids]",
                                                        "@n.xbc.xrep.xr2.xmo1.nsg13_lv_pmos[ids]"]


def test_replica_switches_in_the_schematic_need_both_units_on_blr():
    text = (Path(__file__).resolve().parent.parent / "ip" / "replica.sp").read_text()
    with pytest.raises(MeasureError):
        model.replica_switches(text.replace("XR2 RB RA RA VDD VSS BLR", "XR2 RB RA RA VDD VSS BL"), flat=False)
    with pytest.raises(MeasureError):
        model.replica_switches(text.replace(".ends replica", "XR3 RA RB RB VDD VSS BLR VBP VBK VDD VSS bumpunit\n"
                                            ".ends replica"), flat=False)


def test_replica_switches_in_a_flat_column():
    text = (CASES / "model_bumpcol_flat.sp").read_text()
    assert model.replica_switches(text, flat=True) == ["@n.xbc.x144.nsg13_lv_pmos[ids]",
                                                       "@n.xbc.x511.nsg13_lv_pmos[ids]"]


def test_replica_switches_missing_or_extra_fail():
    text = (CASES / "model_bumpcol_flat.sp").read_text()
    with pytest.raises(MeasureError):
        model.replica_switches(text.replace("VSS BLR VDD", "VSS NET9 VDD"), flat=True)
    with pytest.raises(MeasureError):
        model.replica_switches(text.replace("X12 NET3", "X12 BLR"), flat=True)
    with pytest.raises(MeasureError):
        model.replica_switches(text, flat=False)
    with pytest.raises(MeasureError):
        model.replica_switches(text.replace(".ends", ""), flat=True)


def test_line_and_load_known_answers():
    assert model.fit_line([0, 1, 2], [1.0, 3.0, 5.0]) == pytest.approx((2.0, 1.0))
    assert model.fit_line([0, 1, 2], [5.0, 3.0, 1.0]) == pytest.approx((-2.0, 5.0))
    currents = [5e-9 * (1 + n / 20) for n in range(41)]
    slope, at_10n = model.fit_load(currents, [0.225 + 0.033 * math.log(i / 10e-9) for i in currents])
    assert slope == pytest.approx(0.033)
    assert at_10n == pytest.approx(0.225)


def test_line_fit_rejects_short_or_flat_input():
    with pytest.raises(MeasureError):
        model.fit_line([1.0], [2.0])
    with pytest.raises(MeasureError):
        model.fit_line([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        model.fit_line([0.0, 1.0, 2.0], [1.0, float("nan"), 3.0])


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
              "ReplicaOffset": -0.32, "ProgA": 1.1, "ProgB0": 1.01, "ProgB1": 0.98, "ProgB2": 0.95,
              "ProgB3": 0.92, "IdleLeak": 0.0, "LoadSlope": 0.033,
              "LoadBlAt10n": 0.225, "LoadBlrAt10n": 0.225, "ComparatorOffset": 0.0, "LatchDelay": 1.0}
    for prefix in ("Upper", "Left", "Replica"):
        params.update({f"{prefix}Peak": 130e-9, f"{prefix}Slope": 14.5, f"{prefix}Centre": 0.0,
                       f"{prefix}KeepAlive": 0.0})
    params.update(changes)
    return params


def model_run(tmp_path, params, code=1):
    path = tmp_path / "column_params.sv"
    path.write_text(model.params_text(params, "a test"))
    return model.model_thresholds(tmp_path, path, code)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="the model runs in Icarus")
def test_model_threshold_is_the_programmed_difference(tmp_path):
    found = model_run(tmp_path, ideal())
    for sign in ("pp", "mm", "pm", "mp"):
        assert found[sign] == pytest.approx(120.0, abs=0.2)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="the model runs in Icarus")
def test_model_threshold_follows_the_code(tmp_path):
    # each code picks its own B; the taps are written unevenly so that a swapped pair shows
    params = ideal(ProgB0=1.1 - 0.085, ProgB1=0.98, ProgB2=1.1 - 0.155, ProgB3=1.1 - 0.185)
    for code, expected in ((0, 85.0), (1, 120.0), (2, 155.0), (3, 185.0)):
        assert model_run(tmp_path, params, code)["pp"] == pytest.approx(expected, abs=0.3)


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


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="the model runs in Icarus")
def test_model_replica_centre_is_an_a_minus_b(tmp_path):
    # every unit bump of the replica peaks at A-B = ReplicaCentre, so a positive centre brings the
    # replica's current up at the programmed difference and the threshold down by centre / gain
    higher = model_run(tmp_path, ideal(ReplicaCentre=-5e-3))["pp"]
    lower = model_run(tmp_path, ideal(ReplicaCentre=5e-3))["pp"]
    assert lower == pytest.approx(120.0 - 5.0 / 0.87, abs=0.3)
    assert higher == pytest.approx(120.0 + 5.0 / 0.87, abs=0.3)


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
