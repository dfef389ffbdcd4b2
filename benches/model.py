"""Real-number model of the column: block characterisation, the model's threshold in Icarus and the
transistor threshold of the same column, all at the bench's corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column import failures  # noqa: E402
from measure import MeasureError, localparams, read_table, rising_crossing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILES = ["pixel.sv", "bump.sv", "bumpunit.sv", "replica.sv", "comparator.sv", "column.sv"]
TARGET = 8
SENSE_FLOOR = 0.5                # lowest sense node the model keeps, far below every bench's range
LATCH_DELAY = 1.0                # ns from the clock to a held bit
FAR = 0.5                        # input difference that turns a bump off, V

# Block decks are DC only; these are the column benches' own tolerances.
OPTIONS = ".option reltol=1e-4 abstol=1e-12 vntol=1e-6"


# FITS

def fit_line(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a line needs two equal lists of at least two points")
    n = len(xs)
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("a line needs at least two different x values")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def interpolate(xs, ys, x):
    """Linear interpolation of an increasing sweep; x must lie inside it."""
    if len(xs) != len(ys) or len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise MeasureError("interpolation needs an increasing sweep of at least two points")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:.4g} lies outside the sweep {xs[0]:.4g} to {xs[-1]:.4g}")
    for index in range(1, len(xs)):
        if x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def delbruck(x, peak, slope, centre, keep_alive):
    """Current of a Delbruck bump whose mirror diodes each carry a keep-alive current.

    The pair splits its tail 4 peak as a logistic of 2 slope (x - centre); the series correlator
    passes (I1 + k)(I2 + k) / (I1 + I2 + 2k), which is peak sech^2(slope (x - centre)) when k is zero.
    """
    tail = 4 * peak
    argument = max(-60.0, min(60.0, 2 * slope * (x - centre)))
    first = tail / (1 + math.exp(-argument))
    return (first + keep_alive) * (tail - first + keep_alive) / (tail + 2 * keep_alive)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting of a small dense system."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise MeasureError("the fit's normal equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))) / rows[row][row]
    return result


def least_squares(model, guess, xs, ys, rounds=200):
    """Levenberg-Marquardt fit of model(x, *p) to the points, from the guess."""
    params = list(guess)

    def cost(trial):
        return sum((model(x, *trial) - y) ** 2 for x, y in zip(xs, ys))

    damping, current = 1e-3, cost(params)
    for _ in range(rounds):
        steps = [max(abs(value) * 1e-6, 1e-12) for value in params]
        residuals = [y - model(x, *params) for x, y in zip(xs, ys)]
        jacobian = []
        for x in xs:
            base = model(x, *params)
            jacobian.append([(model(x, *[v + (h if j == i else 0) for j, v in enumerate(params)]) - base) / h
                             for i, h in enumerate(steps)])
        size = len(params)
        normal = [[sum(row[i] * row[j] for row in jacobian) for j in range(size)] for i in range(size)]
        gradient = [sum(row[i] * r for row, r in zip(jacobian, residuals)) for i in range(size)]
        while True:
            damped = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(size)] for i in range(size)]
            delta = solve(damped, gradient)
            trial = [value + step for value, step in zip(params, delta)]
            trial_cost = cost(trial)
            if trial_cost < current:
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
            if damping > 1e12:
                return params, current
        improvement = current - trial_cost
        params, current = trial, trial_cost
        if improvement <= 1e-12 * max(current, 1e-300):
            break
    return params, current


def fit_bump(differences, currents, shape=lambda bump, x: bump(x)):
    """Peak (I0), slope (kappa/2UT), centre and keep-alive of a Delbruck bump from a DC sweep.

    shape maps one bump's current function to the swept current, for a sweep that holds several
    bumps (a second bump held off, or the replica's four). Currents are fitted in nA and differences
    in mV, so that the four parameters are of one order.
    """
    if len(differences) != len(currents) or len(differences) < 8:
        raise MeasureError("a bump fit needs two equal sweeps of at least eight points")
    if any(b <= a for a, b in zip(differences, differences[1:])):
        raise MeasureError("the bump's sweep is not increasing")
    top = max(range(len(currents)), key=currents.__getitem__)
    if top == 0 or top == len(currents) - 1:
        raise MeasureError("the bump's peak lies at the end of its sweep")
    xs = [value * 1e3 for value in differences]
    ys = [value * 1e9 for value in currents]
    floor = min(ys[0], ys[-1])
    height = ys[top] - floor
    if height <= 0:
        raise MeasureError("the bump's sweep has no peak")
    half = [x for x, y in zip(xs, ys) if y - floor > height / 2]
    width = (half[-1] - half[0]) / 2 if len(half) > 1 else (xs[-1] - xs[0]) / 4

    def swept(x, peak, slope, centre, keep_alive):
        return shape(lambda v: delbruck(v, peak, slope, centre, keep_alive), x)

    probe = shape(lambda v: 1.0, 0.0)
    guess = [height / probe, 0.8814 / max(width, 1e-3), xs[top], max(floor / probe, 1e-3)]
    (peak, slope, centre, keep_alive), cost = least_squares(swept, guess, xs, ys)
    error = math.sqrt(cost / len(xs))
    # a keep-alive within rounding of zero comes back as zero
    if not (peak > 0 and slope > 0 and keep_alive > -1e-3 * peak) or error > 0.02 * height:
        raise MeasureError(f"the bump fit failed (rms error {error:.3g} nA of a {height:.3g} nA peak)")
    return peak * 1e-9, slope * 1e3, centre * 1e-3, max(keep_alive, 0.0) * 1e-9


def fit_load(currents, drops):
    """n UT and the drop at 10 nA of a diode load, from VSG = drop10 + n UT ln(I / 10 nA)."""
    if any(current <= 0 for current in currents):
        raise MeasureError("a load fit needs positive currents")
    slope, intercept = fit_line([math.log(current / 10e-9) for current in currents], drops)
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
            "XBIAS VBP VBN VBNC VDD 0 biasgen"]


def characterise(folder, header, netlist, vdd):
    """Model parameters of the column at this corner, from three block decks."""
    folder = Path(folder)
    flat = "xrep_ra" in Path(netlist).read_text().lower()
    replica_nodes = ("xbc.xrep_ra", "xbc.xrep_rb") if flat else ("xbc.xrep.ra", "xbc.xrep.rb")
    params = {"Vdd": vdd, "SenseFloor": SENSE_FLOOR, "LatchDelay": LATCH_DELAY}

    # PROGRAMMED DIFFERENCE AND PIXEL FOLLOWER
    # The pixel reads through its own row driver with WORD high, its sense node through 10 kohm.
    lines = head("model blocks", header, netlist) + [
        "VREFS VREFS 0 {vref}", "RREF VREFS VREF 1k", "XPD VREF A B VBP VDD 0 progdiff",
        "VWORD WORD_s 0 {vdd}", "RWORD WORD_s WORD 2k", "VEN EN_s 0 0", "REN EN_s EN 2k",
        "VRST RST_s 0 {vdd}", "RRST RST_s RST 2k", "XRD WORD EN RST WB ENO ENN RSTN VBN VDD 0 rowdrv",
        "VSN SN_s 0 {vdd}", "RSN SN_s SN 10k", "XP SN OUT RSTN WB VDD 0 pixel",
        ".control", "set num_threads=1", "op", "let a = v(a)", "let b = v(b)", "wrdata model_prog.dat a b",
        f"dc VSN {vdd - 0.4:.4f} {vdd + 1e-6:.6f} 0.005", "wrdata model_pixel.dat v(out)", ".endc"]
    run_deck(folder, "model_blocks", lines)
    prog = read_table(folder / "model_prog.dat", 2)
    params["ProgA"], params["ProgB"] = prog[1][-1], prog[2][-1]
    sense, out = read_table(folder / "model_pixel.dat", 1)
    window = [(s, o) for s, o in zip(sense, out) if s >= vdd - 0.3]
    params["PixelGain"], params["PixelOffset"] = fit_line(*zip(*window))
    top = params["PixelGain"] * vdd + params["PixelOffset"]

    # BUMPS AND REPLICA
    # The column's own comparator loads hold BL and BLR, through zero-volt sources that read their
    # currents. Unit TARGET is on; every other input sits at the output of a pixel at its reset level.
    lines = head("model bumps", header, netlist)
    for r in range(16):
        on = r == TARGET
        lines += [f"VOUT{r} OUT{r} 0 {top:.6f}", f"VLIN{r} LIN{r} 0 {top:.6f}",
                  f"VEN{r} EN{r} 0 {vdd if on else 0}", f"VENN{r} ENN{r} 0 {0 if on else vdd}"]
    outs = " ".join(f"OUT{r}" for r in range(16))
    lins = " ".join(f"LIN{r}" for r in range(16))
    ens = " ".join(f"EN{r}" for r in range(16))
    enns = " ".join(f"ENN{r}" for r in range(16))
    lines += [f"VA A 0 {params['ProgA']:.6f}", f"VB B 0 {params['ProgB']:.6f}",
              f"XBC {outs} {lins} {ens} {enns} A B BL BLR VBP VBNC VDD 0 bumpcol",
              "VAMB BLC BL 0", "VAMR BLRC BLR 0", "VEQ EQ 0 0", "VCK CLK 0 0",
              "XC BLC BLRC EQ CLK EDGE VBNC VDD 0 comparator",
              ".control", "set num_threads=1",
              f"alter VLIN{TARGET} dc = {top - FAR:.6f}",
              f"dc VOUT{TARGET - 1} {top - 0.25:.4f} {top + 0.25:.4f} 0.005",
              "let sink = i(vamb)", "wrdata model_upper.dat sink",
              f"alter VLIN{TARGET} dc = {top:.6f}", f"alter VOUT{TARGET - 1} dc = {top - FAR:.6f}",
              f"dc VLIN{TARGET} {top - 0.25:.4f} {top + 0.25:.4f} 0.005",
              "let sink = i(vamb)", "wrdata model_left.dat sink",
              f"dc VB {params['ProgA'] - 0.35:.4f} {params['ProgA'] + 0.25:.4f} 0.005",
              "let sink = i(vamr)", f"let ra = v({replica_nodes[0]})", f"let rb = v({replica_nodes[1]})",
              "wrdata model_replica.dat sink ra rb",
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

    # two unit bumps take A-B and two take B-A
    b_level, current, ra, rb = read_table(folder / "model_replica.dat", 3)
    order = sorted(range(len(b_level)), key=lambda index: ra[index] - rb[index])
    fitted = fit_bump([ra[index] - rb[index] for index in order], [current[index] for index in order],
                      lambda bump, x: 2 * bump(x) + 2 * bump(-x))
    for key, value in zip(("Peak", "Slope", "Centre", "KeepAlive"), fitted):
        params[f"Replica{key}"] = value
    window = [(b, r) for b, r in zip(b_level, rb) if abs(b - params["ProgB"]) <= 0.15]
    params["ReplicaGain"], params["ReplicaOffset"] = fit_line(*zip(*window))
    replica_current = interpolate(b_level, current, params["ProgB"])

    # COMPARATOR
    # BLR carries the replica's current at the programmed difference; the BL current is swept
    # through it. The input offset is BL - BLR where the preamp output crosses zero.
    half = replica_current / 2
    lines = head("model comparator", header, netlist) + [
        "VEQ EQ 0 0", "VCK CLK 0 0", "XC BL BLR EQ CLK EDGE VBNC VDD 0 comparator",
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
    ("ProgB", "V", "programmed difference, B"),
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


def run_model(folder, name, params_file, benches, overrides):
    """Compile the model with its parameters and a testbench in Icarus, run it, and return its output."""
    folder = Path(folder)
    binary = folder / f"{name}.vvp"
    sources = [str(params_file)] + [str(ROOT / "model" / file) for file in MODEL_FILES] + [str(b) for b in benches]
    options = [f"-P{name}.{key}={value}" for key, value in overrides.items()]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + options + sources, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasureError(f"vvp failed with {done.returncode}")
    return done.stdout


def model_thresholds(folder, params_file):
    text = run_model(folder, "model_threshold_tb", params_file, [ROOT / "benches" / "model_threshold_tb.sv"],
                     read_cycles())
    return parse_model(text)


# TRANSISTORS

def spice_threshold(folder, header, netlist, vdd):
    """Clocked threshold of the transistor column, T brighter than both neighbours (sign pp)."""
    from column import Column, thresholds
    bench = Column(folder, header, netlist, vdd, {"dc": 1, "op": 1, "tran": 5})
    result = thresholds(bench, "model_spice", {"pp": ("pp", 0.0)})["pp"]
    if not isinstance(result, dict):
        raise result
    return result["thr"] * 1e3, result["dc"] * 1e3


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
        spice, dc = spice_threshold(folder, header, netlist, vdd)
    except MeasureError as error:
        print(f"model_thr_mv, spice_thr_mv and err_mv not measured: {error}")
        return 1
    print(f"model_thr_mv = {model['pp']:.2f}")
    print(f"spice_thr_mv = {spice:.2f}")
    print(f"spice_dc_mv = {dc:.2f}")
    print(f"err_mv = {abs(model['pp'] - spice):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
