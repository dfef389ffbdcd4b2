"""64-column bench: the target column read with the 62 further columns of the array on its shared lines.

The further columns are the project's own blocks, lumped. Each block's subcircuit is copied with every
kit device multiplied by the count of columns that it stands for (kit MOS by m=, wire estimates by
value, capacitors without m by repeated instances), so that one lumped column carries the charge and
current of all of them on the row lines, VBP, VBN, VBNC, A, B, EQ and CLK. The column deck has the
left column's pixels but not its bump column and comparator, so pixels stand for 62 columns and bump
columns and comparators for 63. The column deck has both columns' bias cells, so bias cells stand
for 62.

`python3 benches/array_column.py loads` writes benches/array_loads.inc, the 64 columns' loads of the
array start-up bench, from the same blocks.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column import (CYCLE, EDGE_TIME, MAX_STEP, ROWS, SIGNS, TARGET, TIMING, WHERE, Column, failures,  # noqa: E402
                    read_bit, rest_voltages, sequencer_read, thresholds)
from measure import ClockedSearch, MeasureError, latch_bit, level_at, localparams, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 64
PIXEL_COPIES = COLUMNS - 2
UNIT_COPIES = COLUMNS - 1
BLOCKS = ["pixel.sp", "bump.sp", "bumpunit.sp", "replica.sp", "keepalive.sp", "comparator.sp", "colbias.sp"]
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_REPEATED = ("cap_cmim",)      # kit cells without a multiplier
# wire estimate of a row or bias line across one column, 20 um at about 0.2 fF/um
WIRE_PER_COLUMN = 4e-15
# the threshold of each deck is bisected to this, so that a 2 mV shift can be seen
RESOLUTION = 0.5e-3
# step limits of the reads over a whole step: the bracket's ends at that of the reads that found the
# bracket, because they read its ends again; the flat area, far from the threshold, at the sequencer
# clock's half period
STEP_LIMIT = MAX_STEP
FLAT_STEP_LIMIT = 50e-9

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# LUMPED BLOCKS

def subcircuits(text):
    """Subcircuit definitions of a netlist, {name: (ports, body lines)}, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            if current is not None or len(words) < 3:
                raise MeasureError(f"unexpected '{line[:40]}'")
            current = (words[1], words[2:], [])
        elif words[0].lower() == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return found


def value(word):
    """A SPICE number such as 8f or 2.5e-15."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnum])?", word.lower())
    if not match:
        raise MeasureError(f"{word} is not a value")
    scale = 1e6 if match[2] == "meg" else SUFFIX.get(match[2], 1.0)
    return float(match[1]) * scale


def lumped_name(name, copies):
    return f"{name}_x{copies}"


def lumped(definitions, name, copies, done=None):
    """Netlist text of subcircuit name standing for copies instances, with what it instances."""
    if name not in definitions:
        raise MeasureError(f"no subcircuit {name}")
    done = {} if done is None else done
    if (name, copies) in done:
        return ""
    done[(name, copies)] = True
    ports, body = definitions[name]
    out, nested = [f".subckt {lumped_name(name, copies)} {' '.join(ports)}"], []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model in definitions:
                words[words.index(model)] = lumped_name(model, copies)
                nested.append(lumped(definitions, model, copies, done))
                out.append(" ".join(words))
            elif model in KIT_MOS:
                if any(word.lower().startswith("m=") for word in words):
                    raise MeasureError(f"{words[0]} already has a multiplier")
                out.append(" ".join(words + [f"m={copies}"]))
            elif model in KIT_REPEATED:
                out += [" ".join([f"{words[0]}c{index}"] + words[1:]) for index in range(copies)]
            else:
                raise MeasureError(f"{words[0]}: no way to lump a {model}")
        elif kind == "C":
            if len(words) != 4:
                raise MeasureError(f"{words[0]}: a capacitor needs two nodes and a value")
            out.append(f"{words[0]} {words[1]} {words[2]} {value(words[3]) * copies:.6e}")
        else:
            raise MeasureError(f"{words[0]}: no way to lump this element")
    out.append(f".ends {lumped_name(name, copies)}")
    return "\n".join([text for text in nested if text] + out)


def block_definitions():
    definitions = {}
    for file in BLOCKS:
        definitions.update(subcircuits((ROOT / "ip" / file).read_text()))
    return definitions


# THE ARRAY AROUND THE COLUMN

def further_columns(definitions):
    """Lines inside the column subcircuit for the further columns, all of them reading a flat dark area.

    Every further pixel of a read row sits at the reset level through its own 10 kohm, and the others
    are held in reset. Idle bump units of all rows stand on row 0's enable lines, which never switch
    in these reads.
    """
    ports = definitions["pixel"][0]
    pixel = lumped_name("pixel", PIXEL_COPIES)
    lines = ["* FURTHER COLUMNS, LUMPED"]
    for r in range(ROWS):
        nodes = {"SN": f"SNF{r}", "OUT": f"OUTF{r}", "RST_N": f"RSTN{r}", "WB": f"WB{r}", "VBN": "VBN",
                 "VDD": "VDD", "VSS": "VSS"}
        missing = [port for port in ports if port not in nodes]
        if missing:
            raise MeasureError(f"the pixel has ports the array bench does not know: {missing}")
        lines.append(f"XFP{r} {' '.join(nodes[port] for port in ports)} {pixel}")
        if r in (TARGET - 1, TARGET):
            lines += [f"VSNF{r} SNF{r}_s VSS {{vdd}}", f"RSNF{r} SNF{r}_s SNF{r} {10e3 / PIXEL_COPIES:.6g}"]
    unit, idle = lumped_name("bumpunit", UNIT_COPIES), lumped_name("bumpunit", UNIT_COPIES * (ROWS - 1))
    lines += [f"XFU{TARGET} OUTF{TARGET} OUTF{TARGET - 1} OUTF{TARGET} ENO{TARGET} ENN{TARGET} BLF VBP VBKF VDD VSS {unit}",
              f"XFUI OUTF0 OUTF0 OUTF0 ENO0 ENN0 BLF VBP VBKF VDD VSS {idle}",
              f"XFR A B BLRF VBP VBKF VBNC VDD VSS {lumped_name('replica', UNIT_COPIES)}",
              f"XFK VBNC VBKF VDD VSS {lumped_name('keepalive', UNIT_COPIES)}",
              f"XFC BLF BLRF EQ CLK EDGEF PD VBNC VDD VSS {lumped_name('comparator', UNIT_COPIES)}",
              f"XFB PB NB NBC VBP VBN VBNC VDD VSS {lumped_name('colbias', PIXEL_COPIES)}"]

    # wire estimates of the shared lines across the further columns
    wire = WIRE_PER_COLUMN * PIXEL_COPIES
    shared = [f"{name}{r}" for r in range(ROWS) for name in ("WB", "ENO", "ENN", "RSTN")]
    for index, node in enumerate(shared + ["PB", "NB", "NBC", "VBP", "VBN", "VBNC", "A", "B", "EQ", "CLK"]):
        lines.append(f"CWF{index} {node} VSS {wire:.6e}")
    return lines


def array_netlist():
    """The column subcircuit with the further columns inside, as column_array, and the lumped blocks."""
    definitions, done = block_definitions(), {}
    blocks = [lumped(definitions, name, copies, done) for name, copies in (
        ("pixel", PIXEL_COPIES), ("bumpunit", UNIT_COPIES), ("bumpunit", UNIT_COPIES * (ROWS - 1)),
        ("replica", UNIT_COPIES), ("keepalive", UNIT_COPIES), ("comparator", UNIT_COPIES),
        ("colbias", PIXEL_COPIES))]
    text = (ROOT / "ip" / "column.sp").read_text()
    if text.count(".subckt column ") != 1 or text.count(".ends column") != 1:
        raise MeasureError("ip/column.sp does not hold one column subcircuit")
    text = text.replace(".subckt column ", ".subckt column_array ")
    text = text.replace(".ends column", "\n".join(further_columns(definitions)) + "\n.ends column_array")
    return text + "\n" + "\n".join(blocks) + "\n"


class ArrayColumn(Column):
    """The column deck with column_array in place of column; a run whose operating point converged only
    by ngspice's transient fallback fails."""

    def __init__(self, folder, header, netlist, vdd, limits):
        super().__init__(folder, header, netlist, vdd, limits)
        self.refuse_fallback = True
        self.array = Path(folder) / "column_array.sp"
        self.array.write_text(array_netlist())

    def _common(self, title):
        lines = super()._common(title)
        include = f'.include "{ROOT}/ip/column.sp"'
        if include not in lines:
            raise MeasureError("the column deck no longer includes ip/column.sp")
        lines[lines.index(include)] = f'.include "{self.array}"'
        for index, line in enumerate(lines):
            if line.startswith("XS ") and line.endswith(" column"):
                lines[index] = line[:-len("column")] + "column_array"
                return lines
        raise MeasureError("the column deck has no column instance")


def rest_point(bench, column_rest):
    """Operating point of the array deck at rest, from nodesets of the column's own, for the reads.

    From nothing, the array deck's operating point failed every stepping method at ss_cold, and a
    read that started from the column's nodesets alone fell back to a transient one. With the
    array's own point as nodesets the reads converge at once.
    """
    bench.rest = column_rest
    bench.rest_point("array_rest")


def clocked_threshold(bench, name, dc):
    """Clocked threshold (sign pp) bisected to RESOLUTION from a DC crossing found elsewhere."""
    search = ClockedSearch(dc, resolution=RESOLUTION)
    round_number = 0
    while not search.done():
        round_number += 1
        wanted = search.wanted()
        waves = bench.reads(f"{name}_r{round_number}", [sequencer_read("pp", d) for d in wanted])
        for d, wave in zip(wanted, waves):
            search.record(d, read_bit(wave, bench.vdd))
    low, high = search.bracket()
    return {"thr": search.value(), "low": low, "high": high}


# A WHOLE STEP

def step_levels(vdd, sign="pp", d=0.0):
    """Sense-node levels of a step read, T, U and L at a sign's difference d; at none, a flat dark area."""
    return {WHERE[key]: vdd - offset * d for key, offset in SIGNS[sign].items()}


def step_read(bench, cases, start=50e-9, name="array_step"):
    """Reads over a whole step, from the end of the previous read to the sample, one transient each.

    At the start row k-2 turns off and row k (the target) turns on, as the sequencer moves WORD,
    the two rows are released a step later and row k is read. cases gives per read its sense-node
    levels (step_levels); all share one ngspice run. Returns per read the edge bit at the sample
    and VBN before the swap, at its lowest and at the comparator clock.
    """
    cycles = localparams((ROOT / "rtl" / "sequencer.sv").read_text(), ("StepCycles", "ReadStart", "ReadEnd"))
    release = start + (cycles["StepCycles"] - cycles["ReadEnd"]) * CYCLE
    read = release + cycles["ReadStart"] * CYCLE
    clock, sample = read + TIMING["clock"], read + TIMING["sample"]
    top = "{vdd}"

    def pulse(before, after, at):
        return f"PULSE({before} {after} {at:.6g} {EDGE_TIME:.3g} {EDGE_TIME:.3g} 1 2)"

    labels = list(cases)
    if not labels:
        raise MeasureError("no step read asked for")
    first = cases[labels[0]]
    lines = bench._common("array step")
    for r in range(ROWS):
        word = {TARGET - 2: pulse(top, 0, start), TARGET - 1: top, TARGET: pulse(0, top, start)}.get(r, "0")
        reset = pulse(0, top, release) if r in (TARGET - 1, TARGET) else "0"
        enable = pulse(0, top, read) if r == TARGET else "0"
        for kind, node, source in (("W", "WORD", word), ("E", "EN", enable), ("R", "RSTIN", reset)):
            lines += [f"V{kind}{r} {kind}{r}_s 0 {source}", f"R{kind}{r} {kind}{r}_s {node}{r} 2k"]
    high = TIMING["end"] - TIMING["clock"] - EDGE_TIME
    lines += [f"VEQ EQ_s 0 {pulse(top, 0, read + TIMING['eq'])}", "REQ EQ_s EQ 2k",
              f"VCK CLK_s 0 PULSE(0 {top} {clock:.6g} {EDGE_TIME:.3g} {EDGE_TIME:.3g} {high:.6g} 1)",
              "RCK CLK_s CLK 2k"]
    lines += bench._sense({node: f"V{node} {node}_s 0 {level:.6f}" for node, level in first.items()})
    lines += bench._nodesets()
    lines += [".ic v(xs.xcmpb.q)=0 v(xs.xcmpb.qb)={vdd}", ".control", "set num_threads=1",
              "save v(edgeb) v(xs.xcmpb.ln) v(xs.xcmpb.lp) v(xs.vbn)"]
    for label in labels:
        if set(cases[label]) != set(first):
            raise MeasureError(f"step read {label} sets other sense nodes than {labels[0]}")
        lines += [f"alter @v{node.lower()}[dc] = {level:.6f}" for node, level in sorted(cases[label].items())]
        limit = FLAT_STEP_LIMIT if label == "flat" else STEP_LIMIT
        lines += [f"tran 2n {sample + 5e-9:.6g} 0 {limit:.3g}",
                  f"wrdata {name}_{label}.dat v(edgeb) v(xs.xcmpb.ln) v(xs.xcmpb.lp) v(xs.vbn)"]
    lines.append(".endc")
    bench._run(name, lines, {"tran": len(labels)})
    found = {}
    for label in labels:
        times, edge, ln, lp, vbn = read_table(bench.folder / f"{name}_{label}.dat", 4)
        found[label] = {"bit": int(latch_bit(times, edge, ln, lp, bench.vdd, sample)),
                        "vbn_rest": level_at(times, vbn, start),
                        "vbn_lowest": min(value for time, value in zip(times, vbn) if start <= time <= clock),
                        "vbn_clock": level_at(times, vbn, clock)}
    return found


def step_lines(found, bracket):
    """Printed figures of the step reads: the flat area's, and the bracket's ends read from the swap.

    bracket gives the clocked threshold's low and high reads held at rest, which read no edge and an
    edge. VBN's step is the largest move from rest at the clock over all the reads.
    """
    missing = {"flat", "low", "high"} - set(found)
    if missing:
        raise MeasureError(f"no step read of {', '.join(sorted(missing))}")
    flat = found["flat"]
    misses = sum(found[end]["bit"] != bit for end, bit in (("low", 0), ("high", 1)))
    steps = {label: value["vbn_clock"] - value["vbn_rest"] for label, value in found.items()}
    label, step = max(steps.items(), key=lambda item: abs(item[1]))
    kick = max(value["vbn_rest"] - value["vbn_lowest"] for value in found.values())
    return [f"flat_edges = {flat['bit']}",
            f"step_low_bit = {found['low']['bit']}", f"step_high_bit = {found['high']['bit']}",
            f"step_misses = {misses}",
            f"vbn_rest_mv = {flat['vbn_rest'] * 1e3:.2f}",
            f"vbn_kick_mv = {kick * 1e3:.2f}",
            f"vbn_step_mv = {step * 1e3:.3f}",
            f"note: the bracket's ends {bracket['low'] * 1e3:.2f} and {bracket['high'] * 1e3:.2f} mV read over a "
            f"whole step from the row swap; VBN at the clock less at rest is worst in the {label} read"]


# TAIL CURRENT

# source-drain voltage of the bump tail in a read, about that of a flat area; both decks' currents
# are taken at the same one, so only VBP and VDD differ between them
TAIL_DROP = 0.3


def tail_probe(definitions, vbp):
    """Lines of the bump's tail devices, copied from its subcircuit, with their gates on vbp at the given
    levels and their drains held at the tail's working level through 0 V sources.

    vbp gives per label the VDD and VBP of a deck's point at rest; the currents are i(vtp_label).
    """
    tail = [line.split() for line in definitions["bump"][1] if line.split()[2:4] == ["VBP", "VDD"]
            and line.split()[1] == "TAIL"]
    if not tail:
        raise MeasureError("the bump has no tail device on VBP")
    lines = []
    for label, (vdd, gate) in vbp.items():
        # the supply, then a 0 V source into the devices' sources that reads their current
        lines += [f"VTD_{label} vdd_{label} 0 {vdd:.6f}", f"VTG_{label} vbp_{label} 0 {gate:.6f}",
                  f"VTP_{label} vdd_{label} vs_{label} 0", f"VTS_{label} tail_{label} 0 {vdd - TAIL_DROP:.6f}"]
        for words in tail:
            lines.append(" ".join([f"{words[0]}_{label}", f"tail_{label}", f"vbp_{label}", f"vs_{label}",
                                   f"vs_{label}"] + words[5:]))
    return lines


def tail_current(folder, header, netlist, rests, name="tail"):
    """The bump tail's current at each deck's VDD and VBP at rest, in one operating point of its own.

    rests gives per label the rest point's raw file. Returns per label the current in amperes.
    """
    vbp = {}
    for label, path in rests.items():
        voltages = rest_voltages(path)
        try:
            vbp[label] = (voltages["vdd"], voltages["xs.vbp"])
        except KeyError as error:
            raise MeasureError(f"{Path(path).name} has no {error}") from None
    lines = ["tail current of the bump at rest", f'.include "{header}"', f'.include "{netlist}"']
    lines += tail_probe(block_definitions(), vbp)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vtp_{label})" for label in vbp] + [".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode or failures(log):
        raise MeasureError(f"{name}: ngspice failed: {failures(log)[:2] or done.returncode}")
    return {label: printed_current(log, f"vtp_{label}") for label in vbp}


def printed_current(log, source):
    """The value of 'i(source) = X' printed once in an ngspice log."""
    found = re.findall(rf"(?im)^i\({re.escape(source)}\)\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"i({source}) is printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"i({source}) = {found[0]} is not a number") from None


# LOADS OF THE ARRAY START-UP

# VBP along one column, from the capacitance extraction of the drawn bump column
COLUMN_VBP_WIRE = 0.83e-12


def array_loads(columns=COLUMNS):
    """Text of benches/array_loads.inc: every block of the array's columns lumped, as power-up leaves it.

    The sequencer's reset holds every row in reset with WORD and EN low, EQ high and the comparator
    clock low, so every pixel sits at VDD with its load switched off and every bump unit is idle.
    """
    definitions, done = block_definitions(), {}
    pixels, units = columns * ROWS, columns * ROWS
    blocks = [lumped(definitions, name, copies, done) for name, copies in (
        ("colbias", columns), ("pixel", pixels), ("bumpunit", units), ("replica", columns), ("keepalive", columns),
        ("comparator", columns))]
    wire = WIRE_PER_COLUMN * columns
    lines = [f"* Generated by `python3 benches/array_column.py loads` from the blocks in ip/; do not edit.",
             "", *blocks, "",
             f".subckt array_columns PB NB NBC VBP VBN VBNC A B VDD VSS",
             f"XB PB NB NBC VBP VBN VBNC VDD VSS {lumped_name('colbias', columns)}",
             f"XP VDD OUT VSS VSS VBN VDD VSS {lumped_name('pixel', pixels)}",
             f"XU OUT OUT OUT VSS VDD BL VBP VBK VDD VSS {lumped_name('bumpunit', units)}",
             f"XR A B BLR VBP VBK VBNC VDD VSS {lumped_name('replica', columns)}",
             f"XK VBNC VBK VDD VSS {lumped_name('keepalive', columns)}",
             f"XC BL BLR VDD VSS EDGE VSS VBNC VDD VSS {lumped_name('comparator', columns)}",
             f"CWVBPC VBP VSS {COLUMN_VBP_WIRE * columns:.6e}"]
    lines += [f"CW{node} {node} VSS {wire:.6e}" for node in ("PB", "NB", "NBC", "VBP", "VBN", "VBNC", "A", "B")]
    lines.append(".ends array_columns")
    return "\n".join(lines) + "\n"


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    limits = {"dc": 1, "op": 1, "tran": 8}
    try:
        for name in ("slice", "array"):
            (folder / name).mkdir(exist_ok=True)
        slice_bench = Column(folder / "slice", header, netlist, vdd, limits)
        array_bench = ArrayColumn(folder / "array", header, netlist, vdd, {"op": 1, "tran": 11})
    except (OSError, MeasureError) as error:
        print(f"thr_mv, slice_thr_mv and shift_mv not measured: {error}")
        return 1

    # The array's clocked search starts from the column's own DC crossing, because the further
    # columns add only capacitance and gate leakage to the DC state; the reads confirm or bisect it.
    result = thresholds(slice_bench, "slice", {"pp": ("pp", 0.0)}, resolution=RESOLUTION)["pp"]
    if not isinstance(result, dict):
        print(f"thr_mv, slice_thr_mv and shift_mv not measured: slice: {result}")
        return 1
    found = {"slice": result}

    try:
        rest_point(array_bench, slice_bench.rest)
        found["array"] = clocked_threshold(array_bench, "array", result["dc"])
    except MeasureError as error:
        print(f"thr_mv and shift_mv not measured: array: {error}")
        return 1
    for name, label in (("array", "thr"), ("slice", "slice_thr")):
        result = found[name]
        print(f"{label}_mv = {result['thr'] * 1e3:.2f}")
        print(f"{label}_low_mv = {result['low'] * 1e3:.2f}")
        print(f"{label}_high_mv = {result['high'] * 1e3:.2f}")
    print(f"slice_dc_mv = {found['slice']['dc'] * 1e3:.2f}")
    print(f"shift_mv = {(found['array']['thr'] - found['slice']['thr']) * 1e3:.2f}")

    # the target column's tail current at rest, in the array against the column alone
    try:
        tails = tail_current(folder, header, netlist, {"slice": slice_bench.rest, "array": array_bench.rest})
    except MeasureError as error:
        print(f"tail_na and tail_shift_pct not measured: {error}")
        return 1
    print(f"tail_na = {tails['array'] * 1e9:.2f}")
    print(f"slice_tail_na = {tails['slice'] * 1e9:.2f}")
    print(f"tail_shift_pct = {(tails['array'] / tails['slice'] - 1) * 100:.3f}")

    # a flat dark area and the threshold's bracket, each over a whole step from the row swap to the sample
    bracket = found["array"]
    cases = {"flat": step_levels(vdd), "low": step_levels(vdd, "pp", bracket["low"]),
             "high": step_levels(vdd, "pp", bracket["high"])}
    try:
        for line in step_lines(step_read(array_bench, cases), bracket):
            print(line)
    except MeasureError as error:
        print(f"flat_edges, step_misses and vbn_step_mv not measured: {error}")
        return 1
    print(f"note: {COLUMNS} columns, {PIXEL_COPIES} further pixel columns and {UNIT_COPIES} further bump "
          f"columns lumped; {slice_bench.runs + array_bench.runs} ngspice runs, "
          f"{slice_bench.count['tran'] + array_bench.count['tran']} transients")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["loads"]:
        sys.stdout.write(array_loads())
        sys.exit(0)
    sys.exit(main())
