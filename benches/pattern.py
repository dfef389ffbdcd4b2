"""Step pattern of the slice bench: sense-node drops, expected edge bits and photocurrents.

Run as `python3 benches/pattern.py calibrate` to simulate one pixel at typical and write
benches/slice_pattern.inc, which is generated and committed with this script.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROWS = 16

# Drops below a dark pixel at the comparator clock at typical, in mV: (left column A, target column B).
# Rows 1 to 15 of column B are judged; every difference is 0, 140 or 210 mV. The conversion gain is
# 0.84 of typical at ff_hot, so an edge keeps 175 mV there.
DROPS = [
    (0, 210),      # 0: not judged, bright U for row 1
    (0, 0),        # 1: T and L dark, U 210 mV brighter: one axis, dark
    (0, 0),        # 2: flat at the top
    (210, 0),      # 3: horizontal step only
    (210, 210),    # 4: vertical step only, bright side
    (210, 210),    # 5: flat at 210 mV
    (210, 0),      # 6: corner, T darker than both
    (0, 210),      # 7: corner, T brighter than both
    (0, 0),        # 8: vertical step only, dark side
    (0, 210),      # 9: corner, T brighter than both
    (350, 350),    # 10: vertical step only, T-L zero
    (350, 350),    # 11: flat at the bottom of the range
    (350, 140),    # 12: corner, T darker than both
    (140, 350),    # 13: corner, T brighter than both
    (350, 140),    # 14: corner, T darker than both
    (350, 350),    # 15: vertical step only, bright side
]

EXPECTED = [None, 0, 0, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0]

CONTOUR_MV = 90   # a difference below this never makes an edge alone
EDGE_MV = 200     # both differences at least this make an edge, at typical


def rule(t, u, l):
    """Edge bit of a triple of sense-node drops by the bump rule, or None if within the margin."""
    a, b = abs(t - u), abs(t - l)
    if min(a, b) >= EDGE_MV:
        return 1
    if min(a, b) <= CONTOUR_MV - 40:
        return 0
    return None


def check():
    """The expected bits follow the rule with margin, row by row."""
    bad = []
    for r in range(1, ROWS):
        t, u, l = DROPS[r][1], DROPS[r - 1][1], DROPS[r][0]
        if rule(t, u, l) != EXPECTED[r]:
            bad.append(r)
    return bad


CALIBRATION_DECK = """pixel photocurrent calibration
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {pdk}/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.lib {pdk}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include {root}/ip/pixel.sp
.include {root}/benches/photodiode.inc
VDD VDD 0 1.2
VRS RS 0 PWL(0 0 1u 0 1.005u 1.2)
RRS RS RST 2k
VWB WBS 0 PWL(0 0 17u 0 17.005u 0.184)
RWB WBS WB 2k
XP SN OUT RST WB VDD 0 pixel
XPD SN 0 photodiode current={current}
.control
set num_threads=1
tran 10n 18.8u
meas tran level find v(SN) at=18.7u
.endc
.end
"""


def calibrate():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
    currents = [n * 100e-12 for n in range(0, 51)]
    levels = []
    with tempfile.TemporaryDirectory() as folder:
        init = Path(pdk, "libs.tech/ngspice/.spiceinit")
        Path(folder, ".spiceinit").write_text(init.read_text())
        for current in currents:
            deck = Path(folder, "cal.sp")
            deck.write_text(CALIBRATION_DECK.format(pdk=pdk, root=HERE.parent, current=current))
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                  env={**os.environ, "PDK": "ihp-sg13g2"})
            line = next((l for l in done.stdout.splitlines() if l.strip().startswith("level")), None)
            if line is None:
                sys.exit(f"calibration failed at {current:g} A:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
            levels.append(float(line.split("=")[1]))
    drops = [(levels[0] - level) * 1e3 for level in levels]
    if os.environ.get("PATTERN_VERBOSE"):
        print(levels[0], [round(drop) for drop in drops])

    def current_for(drop):
        for index in range(1, len(drops)):
            if drops[index - 1] <= drop <= drops[index]:
                share = (drop - drops[index - 1]) / (drops[index] - drops[index - 1])
                return currents[index - 1] + share * (currents[index] - currents[index - 1])
        sys.exit(f"a drop of {drop} mV is outside the calibration")

    lines = ["* Photocurrents of the step pattern, written by benches/pattern.py calibrate (generated file).",
             f"* Dark level at the clock {levels[0]:.4f} V at typical."]
    for column, index in (("A", 0), ("B", 1)):
        for r in range(ROWS):
            amps = current_for(DROPS[r][index])
            lines.append(f"XPD{column}{r} SN{column}{r} 0 photodiode current={amps:.4e}")
    (HERE / "slice_pattern.inc").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if sys.argv[1:] == ["calibrate"]:
        calibrate()
    elif sys.argv[1:] == ["check"]:
        rows = check()
        print("pattern rows off the rule: " + (" ".join(map(str, rows)) if rows else "none"))
        sys.exit(1 if rows else 0)
    else:
        sys.exit("usage: pattern.py calibrate|check")
