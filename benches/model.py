"""Real-number model of the column: block characterisation, the model's threshold in Icarus and the
transistor threshold of the same column, all at the bench's corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column import SETTINGS, failures, setting_sweep  # noqa: E402
from measure import MeasureError, localparams, most_reads, read_table, rising_crossing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILES = ["pixel.sv", "bump.sv", "bumpunit.sv", "replica.sv", "comparator.sv", "column.sv"]
TARGET = 8
SENSE_FLOOR = 0.5                # lowest sense node the model keeps, far below every bench's range
LATCH_DELAY = 1.0                # ns from the clock to a held bit
FAR = 0.5                        # input difference that turns a bump off, V
# The transistor threshold is bisected to 0.5 mV, so that an agreement of a few mV is resolved.
SPICE_RESOLUTION = 0.5e-3
# threshold codes and their programmed differences, mV; the model is also compared at 90 and 180 mV
CODES = range(len(SETTINGS))
COMPARED = (0, 3)
# bracket of those two, against the row's 10 mV
COMPARED_RESOLUTION = 1e-3

# Block decks are DC only; these are the column benches' own tolerances.
OPTIONS = ".option rshunt=1e15 reltol=1e-4 abstol=1e-12 vntol=1e-6"


# FITS

def fit_line(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a line needs two equal lists of at least two points")
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise MeasureError("a line needs finite points")
    if np.ptp(xs) == 0:
        raise MeasureError("a line needs at least two different x values")
    slope, intercept = np.polyfit(xs, ys, 1)
    return float(slope), float(intercept)


def interpolate(xs, ys, x):
    """Linear interpolation of an increasing sweep; x must lie inside it."""
    if len(xs) != len(ys) or len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise MeasureError("interpolation needs an increasing sweep of at least two points")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:.4g} lies outside the sweep {xs[0]:.4g} to {xs[-1]:.4g}")
    return float(np.interp(x, xs, ys))


def delbruck(x, peak, slope, centre, keep_alive):
    """Current of a Delbruck bump whose mirror diodes each carry a keep-alive current.

    The pair splits its tail 4 peak as a logistic of 2 slope (x - centre); the series correlator
    passes (I1 + k)(I2 + k) / (I1 + I2 + 2k), which is peak sech^2(slope (x - centre)) when k is zero.
    x may be a number or an array.
    """
    tail = 4 * peak
    argument = np.clip(2 * slope * (np.asarray(x, dtype=float) - centre), -60.0, 60.0)
    first = tail / (1 + np.exp(-argument))
    current = (first + keep_alive) * (tail - first + keep_alive) / (tail + 2 * keep_alive)
    return float(current) if np.ndim(current) == 0 else current


def fit_bump(differences, currents, shape=lambda bump, x: bump(x)):
    """Peak (I0), slope (kappa/2UT), centre and keep-alive of a Delbruck bump from a DC sweep.

    shape maps one bump's current function to the swept current, for a sweep that holds several
    bumps (a second bump held off, or a pair of unit bumps). Currents are fitted in nA and
    differences in mV, so that the four parameters are of one order.
    """
    if len(differences) != len(currents) or len(differences) < 8:
        raise MeasureError("a bump fit needs two equal sweeps of at least eight points")
    xs = np.asarray(differences, dtype=float) * 1e3
    ys = np.asarray(currents, dtype=float) * 1e9
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise MeasureError("the bump's sweep holds a value that is not a finite number")
    if np.any(np.diff(xs) <= 0):
        raise MeasureError("the bump's sweep is not increasing")
    top = int(np.argmax(ys))
    if top == 0 or top == len(ys) - 1:
        raise MeasureError("the bump's peak lies at the end of its sweep")
    floor = min(ys[0], ys[-1])
    height = ys[top] - floor
    if height <= 0 or ys[top] <= 0:
        raise MeasureError("the bump's sweep has no peak")
    half = xs[ys - floor > height / 2]
    width = (half[-1] - half[0]) / 2 if len(half) > 1 else (xs[-1] - xs[0]) / 4

    def residuals(params):
        peak, slope, centre, keep_alive = params
        return shape(lambda v: delbruck(v, peak, slope, centre, keep_alive), xs) - ys

    probe = shape(lambda v: 1.0, 0.0)
    guess = [height / probe, 0.8814 / max(width, 1e-3), xs[top], max(floor / probe, 1e-3)]
    try:
        result = least_squares(residuals, guess, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    except ValueError as error:
        raise MeasureError(f"the bump fit failed: {error}") from None
    if not result.success:
        raise MeasureError(f"the bump fit did not converge: {result.message}")
    peak, slope, centre, keep_alive = result.x
    error = float(np.sqrt(np.mean(result.fun ** 2)))
    # a keep-alive within rounding of zero comes back as zero
    if not (peak > 0 and slope > 0 and keep_alive > -1e-3 * peak) or error > 0.02 * height:
        raise MeasureError(f"the bump fit failed (rms error {error:.3g} nA of a {height:.3g} nA peak)")
    return float(peak) * 1e-9, float(slope) * 1e3, float(centre) * 1e-3, max(float(keep_alive), 0.0) * 1e-9


def fit_load(currents, drops):
    """n UT and the drop at 10 nA of a diode load, from VSG = drop10 + n UT ln(I / 10 nA)."""
    if len(currents) != len(drops) or any(current <= 0 for current in currents):
        raise MeasureError("a load fit needs positive currents, one for each drop")
    slope, intercept = fit_line(np.log(np.asarray(currents, dtype=float) / 10e-9), drops)
    if slope <= 0:
        raise MeasureError(f"the load's drop falls with its current ({slope * 1e3:.2f} mV per e-fold)")
    return slope, intercept


# DECKS

def run_deck(folder, name, lines):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = failures(done.stdout + done.stderr)
    if done.returncode or bad:
        raise MeasureError(f"ngspice failed in {name}: {bad[:2] or done.returncode}")


def head(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"', OPTIONS, "VDD VDD 0 {vdd}",
            "XBIAS PB NB NBC VBP VBN VBNC 0 VDD 0 biasgen", "XCBA PB NB NBC VBP VBN VBNC VDD 0 colbias",
            "XCBB PB NB NBC VBP VBN VBNC VDD 0 colbias"]


def subcircuit(text, name):
    """Element lines of one subcircuit of a netlist, continuations joined and lowercased."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if inside or body:
                raise MeasureError(f"subcircuit {name} is defined twice")
            inside = True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if inside or not body:
        raise MeasureError(f"no whole subcircuit {name} in the netlist")
    return body


def replica_switches(text, flat):
    """Current vectors of the replica's two output switches, the only devices with a terminal on BLR.

    Each switch carries one sign's pair of unit bumps. The extracted column is flat and its device
    names are arbitrary, so the switches are found by their connection. In the schematic the replica
    is two bump units with their bitline on BLR, and each unit's switch on its bitline is XMO1.
    """
    body = subcircuit(text, "bumpcol" if flat else "replica")
    if flat:
        prefix = "xbc."
        found = [words[0] for words in body if words[0].startswith("x") and len(words) > 5
                 and words[5] == "sg13_lv_pmos" and "blr" in (words[1], words[3])]
    else:
        prefix = "xbc.xrep."
        found = [words[0] + ".xmo1" for words in body
                 if words[0].startswith("x") and len(words) > 7 and words[-1] == "bumpunit" and words[6] == "blr"]
    if len(found) != 2:
        raise MeasureError(f"{len(found)} devices of the replica on BLR, not its two output switches")
    return [f"@n.{prefix}{name}.nsg13_lv_pmos[ids]" for name in found]


def fit_replica(differences, first, second, total):
    """Peak, slope, centre (in A-B) and keep-alive of the replica's unit bump, from its two switches.

    Each switch's current is two unit bumps of one sign, fitted alone as a function of A-B. The
    two fits must agree, because the cell is symmetric and the model gives all four bumps one set.
    """
    if not len(differences) == len(first) == len(second) == len(total):
        raise MeasureError("the replica's sweeps differ in length")
    if any(abs(a + b - c) > 0.01 * max(total) for a, b, c in zip(first, second, total)):
        raise MeasureError("the replica's two switch currents do not add up to its BLR current")
    fits = [fit_bump(differences, branch, lambda bump, x: 2 * bump(x)) for branch in (first, second)]
    (peak, slope, centre, keep_alive), other = fits
    if (abs(other[0] - peak) > 0.01 * peak or abs(other[1] - slope) > 0.01 * slope
            or abs(other[2] - centre) > 0.5e-3 or abs(other[3] - keep_alive) > 0.05 * keep_alive + 1e-3 * peak):
        raise MeasureError("the replica's two signs fit different bumps: "
                           + " against ".join(f"{p * 1e9:.1f} nA, {s:.2f}/V, {c * 1e3:.2f} mV, {k * 1e9:.2f} nA"
                                              for p, s, c, k in fits))
    return tuple((a + b) / 2 for a, b in zip(*fits))


def characterise(folder, header, netlist, vdd):
    """Model parameters of the column at this corner, from three block decks."""
    folder = Path(folder)
    text = Path(netlist).read_text()
    flat = "xrep_ra" in text.lower()
    replica_nodes = ("xbc.xrep_ra", "xbc.xrep_rb") if flat else ("xbc.xrep.ra", "xbc.xrep.rb")
    switches = replica_switches(text, flat)
    params = {"Vdd": vdd, "SenseFloor": SENSE_FLOOR, "LatchDelay": LATCH_DELAY}

    # PROGRAMMED DIFFERENCE AND PIXEL FOLLOWER
    # The pixel reads through its own row driver with WORD high, its sense node through 10 kohm.
    lines = head("model blocks", header, netlist) + [
        "VREFS VREFS 0 {vref}", "RREF VREFS VREF 1k", "XPD VREF A B SEL0 SEL1 0 VBP VDD 0 progdiff",
        "VSEL0 SEL0_s 0 0", "RSEL0 SEL0_s SEL0 2k", "VSEL1 SEL1_s 0 0", "RSEL1 SEL1_s SEL1 2k",
        "VWORD WORD_s 0 {vdd}", "RWORD WORD_s WORD 2k", "VEN EN_s 0 0", "REN EN_s EN 2k",
        "VRST RST_s 0 {vdd}", "RRST RST_s RST 2k", "XRD WORD EN RST WB ENO ENN RSTN VDD 0 rowdrv",
        "VSN SN_s 0 {vdd}", "RSN SN_s SN 10k", "XP SN OUT RSTN WB VBN VDD 0 pixel",
        ".control", "set num_threads=1"]
    # A and B at each threshold code
    for code in CODES:
        lines += [f"alter @vsel0[dc] = {vdd if code & 1 else 0}", f"alter @vsel1[dc] = {vdd if code >> 1 else 0}",
                  "op", "let a = v(a)", "let b = v(b)", f"wrdata model_prog{code}.dat a b"]
    lines += [f"alter @vsel0[dc] = {vdd}", "alter @vsel1[dc] = 0",
        f"dc VSN {vdd - 0.4:.4f} {vdd + 1e-6:.6f} 0.005", "wrdata model_pixel.dat v(out)", ".endc"]
    run_deck(folder, "model_blocks", lines)
    for code in CODES:
        prog = read_table(folder / f"model_prog{code}.dat", 2)
        params[f"ProgB{code}"] = prog[2][-1]
        if code == 1:
            params["ProgA"] = prog[1][-1]
    sense, out = read_table(folder / "model_pixel.dat", 1)
    window = [(s, o) for s, o in zip(sense, out) if s >= vdd - 0.3]
    params["PixelGain"], params["PixelOffset"] = fit_line(*zip(*window))
    top = params["PixelGain"] * vdd + params["PixelOffset"]

    # BUMPS AND REPLICA
    # The column's own comparator loads hold BL and BLR, through zero-volt sources that read their
    # currents, and the drain currents of the replica's two output switches give each sign's share.
    # Unit TARGET is on; every other input sits at the output of a pixel at its reset level.
    lines = head("model bumps", header, netlist)
    for r in range(16):
        on = r == TARGET
        lines += [f"VOUT{r} OUT{r} 0 {top:.6f}", f"VLIN{r} LIN{r} 0 {top:.6f}",
                  f"VEN{r} EN{r} 0 {vdd if on else 0}", f"VENN{r} ENN{r} 0 {0 if on else vdd}"]
    outs = " ".join(f"OUT{r}" for r in range(16))
    lins = " ".join(f"LIN{r}" for r in range(16))
    ens = " ".join(f"EN{r}" for r in range(16))
    enns = " ".join(f"ENN{r}" for r in range(16))
    lines += [f"VA A 0 {params['ProgA']:.6f}", f"VB B 0 {params['ProgB1']:.6f}",
              f"XBC {outs} {lins} {ens} {enns} A B BL BLR VBP VBNC VDD 0 bumpcol",
              "VAMB BLC BL 0", "VAMR BLRC BLR 0", "VEQ EQ 0 0", "VCK CLK 0 0",
              "XC BLC BLRC EQ CLK EDGE 0 VBNC VDD 0 comparator",
              ".control", "set num_threads=1",
              f"save i(vamb) i(vamr) v({replica_nodes[0]}) v({replica_nodes[1]}) {' '.join(switches)}",
              f"alter VLIN{TARGET} dc = {top - FAR:.6f}",
              f"dc VOUT{TARGET - 1} {top - 0.25:.4f} {top + 0.25:.4f} 0.005",
              "let sink = i(vamb)", "wrdata model_upper.dat sink",
              f"alter VLIN{TARGET} dc = {top:.6f}", f"alter VOUT{TARGET - 1} dc = {top - FAR:.6f}",
              f"dc VLIN{TARGET} {top - 0.25:.4f} {top + 0.25:.4f} 0.005",
              "let sink = i(vamb)", "wrdata model_left.dat sink",
              f"dc VB {params['ProgA'] - 0.35:.4f} {params['ProgA'] + 0.25:.4f} 0.005",
              "let sink = i(vamr)", f"let ra = v({replica_nodes[0]})", f"let rb = v({replica_nodes[1]})",
              f"let first = {switches[0]}", f"let second = {switches[1]}",
              "wrdata model_replica.dat sink ra rb first second",
              f"alter VEN{TARGET} dc = 0", f"alter VENN{TARGET} dc = {vdd}", f"alter VOUT{TARGET - 1} dc = {top:.6f}",
              "op", "let sink = i(vamb)", "wrdata model_idle.dat sink", ".endc"]
    run_deck(folder, "model_bumps", lines)

    # 16 idle units draw IdleLeak each; while one is read, the other 15 still do
    idle = read_table(folder / "model_idle.dat", 1)[1][-1] / 16
    params["IdleLeak"] = idle
    # the other bump of the unit sits at FAR and adds its own floor
    far = FAR * 1e3
    for name, path in (("Upper", "model_upper.dat"), ("Left", "model_left.dat")):
        inputs, current = read_table(folder / path, 1)
        # the sweep moves the second input, so the first minus the second runs the other way
        differences = [top - value for value in reversed(inputs)]
        currents = [value - 15 * idle for value in reversed(current)]
        fitted = fit_bump(differences, currents, lambda bump, x: bump(x) + bump(far))
        for key, value in zip(("Peak", "Slope", "Centre", "KeepAlive"), fitted):
            params[f"{name}{key}"] = value

    # REPLICA
    # Two unit bumps take A-B and two take B-A. Their sum is even in A-B, so it can't give the centre
    # or the slope of one bump; each sign is read at its own output switch and fitted alone instead.
    b_level, current, ra, rb, first, second = read_table(folder / "model_replica.dat", 5)
    order = sorted(range(len(b_level)), key=lambda index: ra[index] - rb[index])
    fitted = fit_replica([ra[index] - rb[index] for index in order], [first[index] for index in order],
                         [second[index] for index in order], [current[index] for index in order])
    for key, value in zip(("Peak", "Slope", "Centre", "KeepAlive"), fitted):
        params[f"Replica{key}"] = value
    window = [(b, r) for b, r in zip(b_level, rb) if abs(b - params["ProgB1"]) <= 0.15]
    params["ReplicaGain"], params["ReplicaOffset"] = fit_line(*zip(*window))
    replica_current = interpolate(b_level, current, params["ProgB1"])

    # COMPARATOR
    # BLR carries the replica's current at the programmed difference; the BL current is swept
    # through it. The input offset is BL - BLR where the preamp output crosses zero.
    half = replica_current / 2
    lines = head("model comparator", header, netlist) + [
        "VEQ EQ 0 0", "VCK CLK 0 0", "XC BL BLR EQ CLK EDGE 0 VBNC VDD 0 comparator",
        f"IBL BL 0 {half:.6e}", f"IBLR BLR 0 {replica_current:.6e}",
        ".control", "set num_threads=1",
        f"dc IBL {0.5 * half:.6e} {1.5 * half:.6e} {half / 200:.6e}",
        "let drop = v(vdd) - v(bl)", "let droprep = v(vdd) - v(blr)", "let out = v(xc.pop) - v(xc.pon)",
        "wrdata model_comparator.dat drop droprep out", ".endc"]
    run_deck(folder, "model_comparator", lines)
    sweep, drop, drop_replica, out = read_table(folder / "model_comparator.dat", 3)
    params["LoadSlope"], params["LoadBlAt10n"] = fit_load(sweep, drop)
    params["LoadBlrAt10n"] = drop_replica[0] - params["LoadSlope"] * math.log(half / 10e-9)
    trip = rising_crossing(sweep, [-value for value in out])
    params["ComparatorOffset"] = interpolate(sweep, drop_replica, trip) - interpolate(sweep, drop, trip)
    params["replica_current"] = replica_current
    return params


PARAM_ORDER = [
    ("Vdd", "V", "supply"),
    ("SenseFloor", "V", "lowest sense node kept"),
    ("PixelGain", "", "pixel follower, OUT = gain SN + offset"),
    ("PixelOffset", "V", ""),
    ("ReplicaGain", "", "replica follower"),
    ("ReplicaOffset", "V", ""),
    ("UpperPeak", "A", "T-U bump, I0"),
    ("UpperSlope", "1/V", "kappa / 2UT"),
    ("UpperCentre", "V", ""),
    ("UpperKeepAlive", "A", "keep-alive of each mirror diode"),
    ("LeftPeak", "A", "T-L bump"),
    ("LeftSlope", "1/V", ""),
    ("LeftCentre", "V", ""),
    ("LeftKeepAlive", "A", ""),
    ("ReplicaPeak", "A", "each of the replica's four unit bumps"),
    ("ReplicaSlope", "1/V", ""),
    ("ReplicaCentre", "V", ""),
    ("ReplicaKeepAlive", "A", ""),
    ("ProgA", "V", "programmed difference, A"),
    ("ProgB0", "V", "B at code 0, 90 mV"),
    ("ProgB1", "V", "B at code 1, 120 mV"),
    ("ProgB2", "V", "B at code 2, 150 mV"),
    ("ProgB3", "V", "B at code 3, 180 mV"),
    ("IdleLeak", "A", "one idle unit into BL"),
    ("LoadSlope", "V", "n UT of a diode load"),
    ("LoadBlAt10n", "V", "BL load VSG at 10 nA"),
    ("LoadBlrAt10n", "V", "BLR load VSG at 10 nA"),
    ("ComparatorOffset", "V", "preamp input offset, BL - BLR at the trip"),
    ("LatchDelay", "ns", "clock to held bit"),
]


def params_text(params, source):
    lines = [f"// Column model parameters, {source}.",
             "// Generated by benches/model.py, and committed from make model_params; do not edit.",
             "package column_params;"]
    for name, unit, note in PARAM_ORDER:
        if name not in params or not math.isfinite(params[name]):
            raise MeasureError(f"parameter {name} was not characterised")
        comment = f"  // {unit}{', ' if unit and note else ''}{note}" if unit or note else ""
        lines.append(f"  localparam real {name} = {params[name]:.6e};{comment}")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


# MODEL IN ICARUS

def read_cycles():
    """Read cycles of the sequencer's step, which the model's testbenches follow."""
    return localparams((ROOT / "rtl" / "sequencer.sv").read_text(), ("ReadStart", "EqEnd", "CompStart", "ReadEnd"))


def parse_model(text):
    """Thresholds printed by the model's testbench, in mV, one per sign; any error line voids them."""
    found = {}
    for line in text.splitlines():
        if line.startswith("error"):
            raise MeasureError(f"model: {line}")
        match = re.fullmatch(r"model_(pp|mm|pm|mp)_mv = (-?[0-9.]+)", line.strip())
        if match:
            if match.group(1) in found:
                raise MeasureError(f"model printed {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    missing = {"pp", "mm", "pm", "mp"} - set(found)
    if missing:
        raise MeasureError(f"model printed no threshold for {', '.join(sorted(missing))}")
    return found


def run_model(folder, name, params_file, benches, overrides, top=None):
    """Compile the model with its parameters and a testbench in Icarus, run it, and return its output."""
    folder = Path(folder)
    binary = folder / f"{name}.vvp"
    top = top or name
    sources = [str(params_file)] + [str(ROOT / "model" / file) for file in MODEL_FILES] + [str(b) for b in benches]
    options = [f"-P{top}.{key}={value}" for key, value in overrides.items()]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + options + sources, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasureError(f"vvp failed with {done.returncode}")
    return done.stdout


def model_thresholds(folder, params_file, code=1):
    overrides = {**read_cycles(), "Code": code}
    text = run_model(folder, f"model_threshold_tb{code}", params_file, [ROOT / "benches" / "model_threshold_tb.sv"],
                     overrides, top="model_threshold_tb")
    return parse_model(text)


# TRANSISTORS

def spice_threshold(folder, header, netlist, vdd, code=1, resolution=SPICE_RESOLUTION):
    """Clocked threshold of the transistor column, T darker than both neighbours (sign pp), in mV.

    Returns the middle of the clocked bracket, its ends and the DC crossing.
    """
    from column import Column, thresholds
    reads = most_reads(resolution=resolution)
    bench = Column(folder, header, netlist, vdd, {"dc": 1, "op": 1, "tran": reads}, code=code)
    result = thresholds(bench, f"model_spice{code}", {"pp": ("pp", 0.0)}, limit=reads, resolution=resolution,
                        sweep=setting_sweep(code))["pp"]
    if not isinstance(result, dict):
        raise result
    return {key: result[name] * 1e3 for key, name in (("thr", "thr"), ("low", "low"), ("high", "high"), ("dc", "dc"))}


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        params = characterise(folder, header, netlist, vdd)
        params_file = folder / "column_params.sv"
        params_file.write_text(params_text(params, f"characterised at corner {corner}"))
        for name, unit, _ in PARAM_ORDER:
            print(f"note: {name} = {params[name]:.5g} {unit}".rstrip())
        print(f"note: replica current at the programmed difference {params['replica_current'] * 1e9:.2f} nA")
        model = model_thresholds(folder, params_file)
        for sign in ("pp", "mm", "pm", "mp"):
            print(f"model_{sign}_mv = {model[sign]:.2f}")
        spice = spice_threshold(folder, header, netlist, vdd)
    except MeasureError as error:
        print(f"model_thr_mv, spice_thr_mv and err_mv not measured: {error}")
        return 1
    failed = 0
    for code in COMPARED:
        setting = round(SETTINGS[code] * 1e3)
        try:
            other = model_thresholds(folder, params_file, code)["pp"]
            transistors = spice_threshold(folder, header, netlist, vdd, code, COMPARED_RESOLUTION)
        except MeasureError as error:
            print(f"err{setting}_mv not measured: {error}")
            failed = 1
            continue
        print(f"model{setting}_thr_mv = {other:.2f}")
        print(f"spice{setting}_thr_mv = {transistors['thr']:.2f}")
        print(f"spice{setting}_low_mv = {transistors['low']:.2f}")
        print(f"spice{setting}_high_mv = {transistors['high']:.2f}")
        print(f"err{setting}_mv = {abs(other - transistors['thr']):.2f}")
    print(f"model_thr_mv = {model['pp']:.2f}")
    print(f"spice_thr_mv = {spice['thr']:.2f}")
    print(f"spice_low_mv = {spice['low']:.2f}")
    print(f"spice_high_mv = {spice['high']:.2f}")
    print(f"spice_dc_mv = {spice['dc']:.2f}")
    print(f"err_mv = {abs(model['pp'] - spice['thr']):.2f}")
    print("note: spice_thr_mv is the middle of the clocked bracket from spice_low_mv (no edge) to spice_high_mv (edge)")
    print("note: err_mv is at code 1 (120 mV), err90_mv at code 0 and err180_mv at code 3, each of sign pp")
    return failed


if __name__ == "__main__":
    sys.exit(main())
