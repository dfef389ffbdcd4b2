"""Step pattern of the slice bench: sense-node drops, expected edge bits and photocurrents.

Run as `python3 benches/pattern.py calibrate` to simulate the pixel at each corner and write
benches/slice_pattern.inc, which is generated and committed with this script.
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
INCLUDE = HERE / "slice_pattern.inc"
ROWS = 16

# Drops below a dark pixel at the comparator clock at typical, in mV: (left column A, target column B).
# T is B[r], U is B[r-1] and L is A[r]; rows 1 to 15 are judged. Edges are 180 mV on both axes, no-edges
# 60 mV on both or 180 and 35 mV, so that at every corner each difference stays outside the threshold band
# and 40 mV from the contour (see check). The photocurrents are the same at every corner.
DROPS = [
    (0, 200),      # 0: not judged, bright U for row 1
    (0, 0),        # 1: T and L dark, U 200 mV brighter: one axis, dark
    (0, 0),        # 2: flat at the top
    (0, 60),       # 3: T brighter than both, small steps
    (60, 0),       # 4: T darker than both, small steps
    (120, 60),     # 5: T brighter than U and darker than L, small steps
    (240, 60),     # 6: horizontal step only, T darker
    (60, 240),     # 7: corner, T brighter than both
    (25, 205),     # 8: T slightly darker than U, much brighter than L
    (205, 25),     # 9: corner, T darker than both
    (350, 350),    # 10: vertical step only, bright side
    (350, 350),    # 11: flat at the bottom of the range
    (350, 170),    # 12: corner, T darker than both
    (170, 350),    # 13: corner, T brighter than both
    (135, 170),    # 14: T much darker than U, slightly brighter than L
    (25, 205),     # 15: T slightly brighter than U, much brighter than L
]

EXPECTED = [None, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 0]

# DECISION CONTOUR
# The bitline sum of the two bumps against the replica's 2 sech^2 at the programmed difference. The
# slope factor is the one that puts the contour's asymptote at 90 mV at 27 C.
THRESHOLD_MV = 120.0
SLOPE = 1.5
CONTOUR_MARGIN_MV = 40.0
BAND_MV = (90.0, 150.0)
BAND_MARGIN_MV = 10.0


def sech2(x):
    return 1.0 / math.cosh(x) ** 2


def is_edge(a, b, temp=27.0):
    """True where the bump rule calls the differences a and b (mV, at the sense nodes) an edge."""
    width = 2.0 * SLOPE * 1e3 * 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    return sech2(a / width) + sech2(b / width) < 2.0 * sech2(THRESHOLD_MV / width)


def rule(t, u, l, temp=27.0):
    """Edge bit of a triple of sense-node drops by the bump rule, or None if within the margins.

    A bit is given only when both differences lie outside the threshold band by its margin and the
    pixel stays on its side of the contour with every difference moved toward it by the contour margin.
    """
    a, b = abs(t - u), abs(t - l)
    low, high = BAND_MV[0] - BAND_MARGIN_MV, BAND_MV[1] + BAND_MARGIN_MV
    if low < a < high or low < b < high:
        return None
    shift = CONTOUR_MARGIN_MV
    if is_edge(max(a - shift, 0.0), max(b - shift, 0.0), temp):
        return 1
    if not is_edge(a + shift, b + shift, temp):
        return 0
    return None


def contour_distance(a, b, temp=27.0):
    """How far (mV, both differences at once) the pair can move toward the contour and keep its side."""
    edge = is_edge(a, b, temp)
    low, high = 0.0, 400.0
    for _ in range(40):
        middle = (low + high) / 2
        if edge:
            moved = is_edge(max(a - middle, 0.0), max(b - middle, 0.0), temp)
        else:
            moved = not is_edge(a + middle, b + middle, temp)
        if moved:
            low = middle
        else:
            high = middle
    return low


def corner_drops(text=None):
    """Drops of each pixel at each calibrated corner, from the table in slice_pattern.inc.

    Returns {corner: (temp, [(a, b) for each row])}.
    """
    if text is None:
        text = INCLUDE.read_text()
    temps = {name: float(temp) for name, temp in re.findall(r"(?m)^\* corner (\S+) temp (\S+)", text)}
    rows = {name: [None] * ROWS for name in temps}
    for name, row, a, b in re.findall(r"(?m)^\* drop (\S+) row (\d+) (\S+) (\S+)$", text):
        if name not in rows or int(row) >= ROWS:
            raise ValueError(f"drop table: unknown corner or row {name} {row}")
        rows[name][int(row)] = (float(a), float(b))
    if not rows or any(None in table for table in rows.values()):
        raise ValueError("drop table of slice_pattern.inc is missing or incomplete")
    return {name: (temps[name], rows[name]) for name in temps}


def check(corners=None):
    """Rows whose expected bit does not follow the rule with margin, as (corner, row), at every corner."""
    if corners is None:
        corners = corner_drops()
    bad = []
    for name, (temp, drops) in corners.items():
        for r in range(1, ROWS):
            t, u, l = drops[r][1], drops[r - 1][1], drops[r][0]
            if rule(t, u, l, temp) != EXPECTED[r]:
                bad.append((name, r))
    return bad


# CALIBRATION
# One pixel per photocurrent, all in one run. The loads sit on a bias unit's gate, and WB holds them on
# from before the release, as the sequencer does.

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "dio": "dio_tt", "vdd": 1.2, "temp": 27},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "dio": "dio_ss", "vdd": 1.08, "temp": -40},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "dio": "dio_ff", "vdd": 1.32, "temp": 85},
}
CURRENTS = [n * 100e-12 for n in range(0, 51)]
RELEASE = 1e-6
CLOCK = 18.7e-6

CALIBRATION_DECK = """pixel photocurrent calibration
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib {mos}
.lib {pdk}/libs.tech/ngspice/models/cornerRES.lib {res}
.lib {pdk}/libs.tech/ngspice/models/cornerCAP.lib {cap}
.lib {pdk}/libs.tech/ngspice/models/cornerDIO.lib {dio}
.include {root}/ip/pixel.sp
.include {root}/benches/photodiode.inc
.temp {temp}
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear
VDD VDD 0 {vdd}
VRS RS 0 PWL(0 0 1u 0 1.005u {vdd})
RRS RS RST 2k
IBN VDD VBN 250n
XBN VBN VBN 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VWB WBS 0 {vdd}
RWB WBS WB 2k
{pixels}
.control
set num_threads=1
tran 10n 18.8u
{measures}
.endc
.end
"""


def calibration_deck(pdk, corner):
    pixels, measures = [], []
    for index, current in enumerate(CURRENTS):
        pixels.append(f"XP{index} SN{index} OUT{index} RST WB VBN VDD 0 pixel")
        pixels.append(f"XPD{index} SN{index} 0 photodiode current={current:.4e}")
        measures.append(f"meas tran level{index} find v(SN{index}) at={CLOCK:g}")
    return CALIBRATION_DECK.format(pdk=pdk, root=HERE.parent, pixels="\n".join(pixels),
                                   measures="\n".join(measures), **CORNERS[corner])


def levels_from_log(text, count):
    """The levelN measures of a calibration log; each must be there once and be a number."""
    found = {}
    for index, value in re.findall(r"(?m)^\s*level(\d+)\s*=\s*(\S+)", text):
        if int(index) in found:
            raise ValueError(f"level{index} appears twice")
        found[int(index)] = float(value)
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise ValueError(f"no measure of levels {missing[:5]}")
    return [found[index] for index in range(count)]


def interpolate(xs, ys, x):
    """y at x on a rising sampled curve, by linear interpolation; x must lie within it."""
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            if xs[index] == xs[index - 1]:
                return ys[index]
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise ValueError(f"{x:g} is outside the calibration")


def conversion_gain(currents, drops):
    """Conversion gain in uV per electron, from the drop at 1.5 nA over the integration time."""
    charge = 1.5e-9 * (CLOCK - RELEASE) / 1.602176634e-19
    return interpolate(currents, drops, 1.5e-9) * 1e3 / charge


def calibrate():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
    curves = {}
    with tempfile.TemporaryDirectory() as folder:
        init = Path(pdk, "libs.tech/ngspice/.spiceinit")
        Path(folder, ".spiceinit").write_text(init.read_text())
        for corner in CORNERS:
            deck = Path(folder, f"cal_{corner}.sp")
            deck.write_text(calibration_deck(pdk, corner))
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                  env={**os.environ, "PDK": "ihp-sg13g2"})
            try:
                levels = levels_from_log(done.stdout, len(CURRENTS))
            except ValueError as error:
                sys.exit(f"calibration failed at {corner}: {error}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
            drops = [(levels[0] - level) * 1e3 for level in levels]
            if any(b <= a for a, b in zip(drops, drops[1:])):
                sys.exit(f"calibration at {corner}: the drop does not rise with the photocurrent")
            curves[corner] = (levels[0], drops)

    currents = {}
    for column, index in (("A", 0), ("B", 1)):
        for r in range(ROWS):
            currents[column, r] = interpolate(curves["tt"][1], CURRENTS, DROPS[r][index])

    lines = ["* Photocurrents of the step pattern, written by benches/pattern.py calibrate (generated file)."]
    gain_tt = conversion_gain(CURRENTS, curves["tt"][1])
    for corner, (dark, drops) in curves.items():
        gain = conversion_gain(CURRENTS, drops)
        lines.append(f"* {corner}: dark level at the clock {dark:.4f} V, conversion gain {gain:.2f} uV/e "
                     f"({gain / gain_tt:.3f} of typical)")
        print(f"{corner}: dark {dark:.4f} V, conversion gain {gain:.2f} uV/e, {gain / gain_tt:.3f} of typical")
    lines.append("* Drops in mV at each corner (A, B), read by pattern.py check.")
    for corner, (dark, drops) in curves.items():
        lines.append(f"* corner {corner} temp {CORNERS[corner]['temp']}")
        for r in range(ROWS):
            a = interpolate(CURRENTS, drops, currents["A", r])
            b = interpolate(CURRENTS, drops, currents["B", r])
            lines.append(f"* drop {corner} row {r} {a:.1f} {b:.1f}")
    for column in ("A", "B"):
        for r in range(ROWS):
            lines.append(f"XPD{column}{r} SN{column}{r} 0 photodiode current={currents[column, r]:.4e}")
    INCLUDE.write_text("\n".join(lines) + "\n")


def report():
    """Each judged row's differences at each corner with its expected bit and the rule's."""
    for name, (temp, drops) in corner_drops().items():
        for r in range(1, ROWS):
            t, u, l = drops[r][1], drops[r - 1][1], drops[r][0]
            distance = contour_distance(abs(t - u), abs(t - l), temp)
            print(f"{name:8s} row {r:2d}  T-U {u - t:7.1f}  T-L {l - t:7.1f}  to contour {distance:6.1f}  "
                  f"expected {EXPECTED[r]}  rule {rule(t, u, l, temp)}")


if __name__ == "__main__":
    if sys.argv[1:] == ["calibrate"]:
        calibrate()
    elif sys.argv[1:] == ["check"]:
        rows = check()
        print("pattern rows off the rule: " + (" ".join(f"{c}:{r}" for c, r in rows) if rows else "none"))
        sys.exit(1 if rows else 0)
    elif sys.argv[1:] == ["report"]:
        report()
    else:
        sys.exit("usage: pattern.py calibrate|check|report")
