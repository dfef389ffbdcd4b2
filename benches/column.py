"""Threshold, sigma, decision, range and threshold-setting benches of the column, run by signoff as commands.

They read the target column of ip/column.sp, which has the left column's pixels but not its bump
column and comparator. Each crossing comes from a DC sweep of the whole column (latch in reset, preamp output read)
and is confirmed by clocked reads at the crossing plus and minus 3 mV, timed as the sequencer
times its own read.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (ClockedSearch, MeasureError, decision_time, dip, first_settled,  # noqa: E402
                     latch_bit, level_at, localparams, range_levels, read_table, resolution,
                     rising_crossing, slope_at, worst)

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
TARGET = 8
CYCLE = 100e-9                   # sequencer clock, 10 MHz
EDGE_TIME = 5e-9                 # rise and fall of every control
# a decision counts once the preamp output clears the latch's own offset, about 15 mV at its sizes
LATCH_OFFSET = 0.015

# Node offsets below the reset level, in units of the difference, for each sign of (T-U, T-L)
# A sense node falls with light: pp has T darker than both neighbours, mm brighter than both,
# pm darker than U and brighter than L, mp the reverse.
SIGNS = {
    "pp": {"T": 0, "U": 1, "L": 1},
    "mm": {"T": 1, "U": 0, "L": 0},
    "pm": {"T": 1, "U": 2, "L": 0},
    "mp": {"T": 1, "U": 0, "L": 2},
}
WHERE = {"T": f"SNB{TARGET}", "U": f"SNB{TARGET - 1}", "L": f"SNA{TARGET}"}

# DC sweep of the difference, coarse; the crossing is interpolated between its points
# Against 5 mV steps, 10 mV steps moved the crossing by at most 0.22 mV on the 48 threshold curves
# and 2 sigma seeds that were compared, and saved about 40 s of a threshold run.
SWEEP = (0.06, 0.17, 0.01)
FINE_SWEEP = (0.06, 0.17, 0.005)

# programmed difference A-B of each threshold code, SEL1 SEL0 = 00 to 11
SETTINGS = (0.09, 0.12, 0.15, 0.18)

# The bias generator's start-up acts in DC as well, so the operating point needs no nodeset.
NODESET = "* no nodeset"
# Second-order gear with a 20 ns step limit gave the same bitline and preamp levels at the clock as
# first order with 5 ns, to 0.02 mV, in half the time. The middle node of each idle unit's stacked
# output switch and the idle pixels' outputs carry femtoamps: on the redrawn column, points at ss_cold
# fell to the transient fallback or failed, and 1e15 ohm on every node (1 fA a volt) let them
# converge by dynamic gmin stepping (Design failures, 'Operating points at ss_cold on the redrawn
# column').
OPTIONS = ".option rshunt=1e15 reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear maxord=2"
MAX_STEP = 20e-9


# READ TIMING

def read_timing(path):
    """Delays after the read's start (EN) of the end of EQ, the comparator clock, the sample and the end of the read."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no sequencer at {path}: {error}") from None
    cycles = localparams(text, ("ReadStart", "EqEnd", "CompStart", "SampleCycle", "ReadEnd"))
    order = [cycles[name] for name in ("ReadStart", "EqEnd", "CompStart", "SampleCycle", "ReadEnd")]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise MeasureError(f"the sequencer's read cycles are out of order: {order}")
    start = cycles["ReadStart"]
    return {key: round((cycles[name] - start) * CYCLE, 12)
            for key, name in (("eq", "EqEnd"), ("clock", "CompStart"), ("sample", "SampleCycle"), ("end", "ReadEnd"))}


TIMING = read_timing(ROOT / "rtl" / "sequencer.sv")
T_READ = 50e-9                   # EN rises; the run starts at rest, so little is needed before it
T_EQ = T_READ + TIMING["eq"]
T_CLOCK = T_READ + TIMING["clock"]
T_SAMPLE = T_READ + TIMING["sample"]
T_STOP = T_SAMPLE + 5e-9


# DECKS AND RUNS

# the comparator clock held low for a read's rest state, and the triple's sources at the reset level
IDLE_CLOCK = f"PULSE(0 {{vdd}} 1 {EDGE_TIME:.3g} {EDGE_TIME:.3g} 1 2)"
REST_SENSE = {WHERE[key]: f"V{WHERE[key]} {WHERE[key]}_s 0 {{vdd}}" for key in WHERE}

def refuse_fallback(name, log):
    """Fails a run whose operating point converged only by ngspice's transient fallback."""
    if "transient op started" in log.lower():
        raise MeasureError(f"{name}: the operating point converged only by ngspice's transient fallback")


def failures(log):
    """Lines of an ngspice log that void its run."""
    return [line for line in log.splitlines()
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]


class Column:
    """Decks of the column with row TARGET read, and the ngspice runs that make their data."""

    def __init__(self, folder, header, netlist, vdd, limits, options=OPTIONS, code=1):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        if code not in range(4):
            raise MeasureError(f"threshold code {code} is not one of 0 to 3")
        self.code = code         # threshold code: 90, 120, 150 or 180 mV
        self.options = options
        self.word_ahead = True   # clocked reads: read rows' WORD on before EN, else rising with it
        self.refuse_fallback = False   # fail a run whose operating point needed the transient fallback
        self.limits = dict(limits)
        self.count = {"dc": 0, "op": 0, "tran": 0}
        self.runs = 0
        self.rest = None

        # the extracted column is flat, so its inner nets are named x1_n rather than x1.n
        unit = f"xu{TARGET}"
        flat = f"{unit}_xbu_tail" in Path(netlist).read_text().lower()
        self.tails = {bump: f"xs.xbcb.{unit}{'_' if flat else '.'}{bump}{'_' if flat else '.'}tail" for bump in ("xbu", "xbl")}

    def _common(self, title):
        sense = " ".join(f"SN{column}{r}" for column in "AB" for r in range(ROWS))
        rows = " ".join(f"{name}{r}" for name in ("WORD", "EN", "RSTIN") for r in range(ROWS))
        # threshold code and power-down, static logic levels through 2 kohm
        levels = {"SEL0": self.code & 1, "SEL1": self.code >> 1, "PD": 0}
        controls = []
        for name, level in levels.items():
            controls += [f"V{name} {name}_s 0 {'{vdd}' if level else 0}", f"R{name} {name}_s {name} 2k"]
        return [title, f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{ROOT}/ip/column.sp"',
                self.options, "VDD VDD 0 {vdd}", "VREFS VREFS 0 {vref}", "RREF VREFS VREF 1k", *controls,
                f"XS {sense} {rows} EQ CLK VREF SEL0 SEL1 PD EDGEB VDD 0 column", NODESET]

    def _rows(self, clocked, clock):
        """Row, reset, EQ and clock controls, each through 2 kohm; in a clocked read they follow the sequencer.

        Without word_ahead the read rows' WORD rises with EN in a clocked read, and their loads are
        off at rest; rows HELD_ROWS, far from the read, hold WORD on instead, as the sequencer always
        keeps two rows on. With no row on at all, ngspice found the point at rest at ss_cold only by its
        transient fallback.
        """
        lines = []
        top = "{vdd}"

        def drive(name, node, before, after, at):
            if clocked and before != after:
                lines.append(f"V{name} {name}_s 0 PULSE({before} {after} {at:.6g} {EDGE_TIME:.3g} {EDGE_TIME:.3g} 1 2)")
            else:
                lines.append(f"V{name} {name}_s 0 {after}")
            lines.append(f"R{name} {name}_s {node} 2k")

        for r in range(ROWS):
            read = r in (TARGET, TARGET - 1)
            # WORD is on a whole step ahead of the read, as the sequencer does it, unless the read
            # starts from rows at rest with their loads off; then two other rows hold WORD on
            held = r in HELD_ROWS and clocked and not self.word_ahead
            drive(f"W{r}", f"WORD{r}", top if (read and self.word_ahead) or held else 0,
                  top if read or held else 0, T_READ)
            drive(f"E{r}", f"EN{r}", 0, top if r == TARGET else 0, T_READ)
            drive(f"R{r}", f"RSTIN{r}", top if read else 0, top if read else 0, T_READ)
        drive("EQ", "EQ", top, 0, T_EQ)
        lines.append(f"VCK CLK_s 0 {clock}" if clocked else "VCK CLK_s 0 0")
        lines.append("RCK CLK_s CLK 2k")
        return lines

    @staticmethod
    def _sense(target):
        """Sense nodes through 10 kohm: the triple from target (source lines), every other at the reset level."""
        lines = []
        for column in "AB":
            for r in range(ROWS):
                name = f"SN{column}{r}"
                lines.append(target.get(name, f"V{name} {name}_s 0 {{vdd}}"))
                lines.append(f"R{name} {name}_s {name} 10k")
        return lines

    def _run(self, name, lines, analyses):
        for kind, number in analyses.items():
            if self.count[kind] + number > self.limits.get(kind, 0):
                raise MeasureError(f"{number} more {kind} analyses would pass this run's {self.limits.get(kind, 0)}")
        for kind, number in analyses.items():
            self.count[kind] += number
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines + [".end"]) + "\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        bad = failures(done.stdout + done.stderr)

        # Second-order gear stopped at the latch's clock edge in 2 of about 60 runs of the first CI
        # with it, so such a deck is run once more at first order, whose reads agree to 0.02 mV.
        if any("timestep too small" in line.lower() for line in bad) and "maxord=2" in self.options:
            print(f"note: {name} stopped with 'timestep too small' and is run again with first-order gear")
            deck.write_text(deck.read_text().replace(self.options, self.options.replace("maxord=2", "maxord=1"), 1))
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
            (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
            bad = failures(done.stdout + done.stderr)
        if done.returncode or bad:
            print(f"ngspice failed in {name}: {bad[:2] or done.returncode}", file=sys.stderr)
            sys.exit(1)
        if self.refuse_fallback:
            refuse_fallback(name, done.stdout + done.stderr)

    def sweeps(self, name, cases, sweep=SWEEP, levels=None, flat=False):
        """DC sweeps of the difference, one per (case, sign) with T stepped down by the case's level.

        Returns, per case, the difference and the preamp output, bitline difference and preamp tail.
        levels (start, stop, step) makes each sweep a nested one over the level of T. flat adds the
        operating point of a flat dark pixel, whose bump tail drain-source voltages come back as 'flat'.
        """
        target = {WHERE[key]: f"B{WHERE[key]} {WHERE[key]}_s 0 V=v(top)-v(lv)-v(k{key})*v(dd)" for key in WHERE}
        lines = self._common(f"{name} sweep") + self._rows(False, None) + self._sense(target)
        lines += ["ETOP top 0 VDD 0 1", "VDD_SWEEP dd 0 0.1", "VLV lv 0 0"] + [f"VK{key} k{key} 0 0" for key in WHERE]
        upper, left = self.tails["xbu"], self.tails["xbl"]
        lines += [".control", "set num_threads=1"] + self._rest_op(f"{name}_rest.raw")
        lines += [f"save v(xs.xcmpb.pop) v(xs.xcmpb.pon) v(xs.blb) v(xs.blrb) v(xs.xcmpb.ptail) v(vdd) "
                  f"v({upper}) v({left})"]
        files = {}
        for label, (sign, level) in cases.items():
            for key, offset in SIGNS[sign].items():
                lines.append(f"alter @vk{key}[dc] = {offset}")
            lines.append(f"alter @vlv[dc] = {level:.6f}")
            outer = f" VLV {levels[0]:.4f} {levels[1]:.4f} {levels[2]:.4f}" if levels else ""
            lines += [f"dc VDD_SWEEP {sweep[0]} {sweep[1]} {sweep[2]}{outer}",
                      "let out = v(xs.xcmpb.pop) - v(xs.xcmpb.pon)", "let bitline = v(xs.blb) - v(xs.blrb)",
                      "let ptail = v(xs.xcmpb.ptail)", f"wrdata {name}_{label}.dat out bitline ptail"]
            files[label] = f"{name}_{label}.dat"
        if flat:
            lines += [f"alter @vk{key}[dc] = 0" for key in WHERE] + ["alter @vlv[dc] = 0", "op",
                      f"let upper = v(vdd) - v({upper})", f"let left = v(vdd) - v({left})",
                      f"wrdata {name}_flat.dat upper left"]
        lines.append(".endc")
        self._run(name, lines, {"dc": len(cases), "op": 2 if flat else 1})
        data = {label: read_table(self.folder / path, 3) for label, path in files.items()}
        if flat:
            table = read_table(self.folder / f"{name}_flat.dat", 2)
            data["flat"] = {"upper": table[1][-1], "left": table[2][-1]}
        return data

    def _rest_op(self, raw):
        """Operating point of the rows at rest, as a read starts, written whole for the reads' nodesets.

        It comes before any save command, so that every node is kept, and the rows are set back
        for the sweeps after it.
        """
        top = f"{self.vdd:.6g}"
        rows = [(f"ve{TARGET}", 0, top), ("veq", top, 0)]
        lines = [f"alter @{source}[dc] = {rest}" for source, rest, _ in rows]
        lines += ["op", "set filetype=ascii", f"write {raw}"]
        lines += [f"alter @{source}[dc] = {sweep}" for source, _, sweep in rows]
        self.rest = self.folder / raw
        return lines

    def _nodesets(self):
        """Nodesets of every node from the rows' operating point at rest, or none before a sweep.

        With them a read's operating point converges in about 1 s, against 10 s of gmin stepping
        from zero. They only start the Newton iteration; the hold latch still takes its .ic.
        """
        if self.rest is None:
            return []
        values = rest_voltages(self.rest)
        held = {"xs.xcmpb.q", "xs.xcmpb.qb"}
        if not self.word_ahead:
            values = rows_at_rest(values)
        return [f".nodeset v({node})={value:.6g}" for node, value in values.items() if node not in held]

    def reads(self, name, reads, rest=False):
        """Clocked reads, one transient each, in one ngspice run; the hold latch starts at no edge.

        Each read is a dict of sign, d (the difference), level (of T below the reset level), clock
        (the clock's delay after EN, None for none) and stop (after EN); levels, a dict of the
        T, U and L sense-node voltages, may stand in for sign, d and level. Returns per read the
        times and EDGE, the clock, the latch outputs ln and lp, VBNC, the preamp output, BL and BLR.
        rest first finds the operating point at rest in a run of its own where no sweep has, so that
        every read starts from its nodesets.
        """
        if rest and self.rest is None:
            self.rest_point(f"{name}_rest")
        lines = self._common(f"{name} reads") + self._rows(True, IDLE_CLOCK) + self._sense(REST_SENSE) + self._nodesets()
        lines += [".ic v(xs.xcmpb.q)=0 v(xs.xcmpb.qb)={vdd}", ".control", "set num_threads=1",
                  "save v(edgeb) v(clk) v(xs.xcmpb.ln) v(xs.xcmpb.lp) v(xs.vbnc) v(xs.xcmpb.pop) v(xs.xcmpb.pon) "
                  "v(xs.blb) v(xs.blrb)"]
        high = TIMING["end"] - TIMING["clock"] - EDGE_TIME
        for index, read in enumerate(reads):
            levels = read.get("levels") or {key: self.vdd - read["level"] - offset * read["d"]
                                            for key, offset in SIGNS[read["sign"]].items()}
            for key, level in levels.items():
                lines.append(f"alter @v{WHERE[key].lower()}[dc] = {level:.6f}")
            delay = T_READ + read["clock"] if read["clock"] is not None else 1.0
            lines += [f"alter @vck[pulse] = [ 0 {self.vdd} {delay:.6g} {EDGE_TIME:.3g} {EDGE_TIME:.3g} {high:.6g} 2 ]",
                      f"tran 2n {T_READ + read['stop']:.6g} 0 {MAX_STEP:.3g}",
                      "let out = v(xs.xcmpb.pop) - v(xs.xcmpb.pon)",
                      f"wrdata {name}_{index}.dat v(edgeb) v(clk) v(xs.xcmpb.ln) v(xs.xcmpb.lp) v(xs.vbnc) out "
                      "v(xs.blb) v(xs.blrb)"]
        lines.append(".endc")
        self._run(name, lines, {"tran": len(reads)})
        return [read_table(self.folder / f"{name}_{index}.dat", 8) for index in range(len(reads))]

    def rest_point(self, name):
        """Operating point of the rows at rest in a run of its own, written whole for the reads' nodesets.

        It starts from the nodesets of an earlier point where there is one. Returns the run's log.
        """
        lines = self._common(f"{name} point") + self._rows(True, IDLE_CLOCK) + self._sense(REST_SENSE) + self._nodesets()
        lines += [".control", "set num_threads=1", "op", "set filetype=ascii", f"write {name}.raw", ".endc"]
        self._run(name, lines, {"op": 1})
        self.rest = self.folder / f"{name}.raw"
        return self.folder / f"{name}.log"


# nodes of one row's pixels, row line and the row driver's WORD half; the reset half follows RSTIN
ROW_NODE = re.compile(r"^xs\.(outa|outb|wb|xpa|xpb|xrd)(\d+)(\.word_n|\.ld\d|\.ls)?$")
# rows that hold WORD on while the read rows start with their loads off, far from the read
HELD_ROWS = (0, 1)


def rows_at_rest(values, rows=(TARGET - 1, TARGET) + HELD_ROWS):
    """Node voltages without the pixel, row-line and WORD driver nodes of rows whose WORD differs.

    A point where the read rows' WORD is low and the held rows' is high starts from these, taken
    from the point with the read rows on, and finds those rows' nodes itself. Nodesets of the read
    rows taken from an idle row's left its operating point to ngspice's transient fallback at ss_cold.
    """
    found, dropped = {}, set()
    for node, value in values.items():
        match = ROW_NODE.match(node)
        if match and int(match[2]) in rows and (match[1] != "xrd" or match[3]):
            dropped.add(int(match[2]))
        else:
            found[node] = value
    if dropped != set(rows):
        raise MeasureError(f"no node of row {', '.join(str(row) for row in sorted(set(rows) - dropped))} in the point at rest")
    return found


def rest_voltages(path):
    """Node voltages of an ngspice ASCII raw file of one operating point; currents and device nodes are left out."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no operating point at {path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1] for index in range(count)]
        start = lines.index("Values:") + 1
        values = [float(lines[start].split()[1])] + [float(lines[start + index].split()[0]) for index in range(1, count)]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ASCII raw file of one point") from None
    voltages = {}
    for name, value in zip(names, values):
        if name.startswith("i(") or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") else name
        voltages[node] = value
    if not voltages:
        raise MeasureError(f"{path} holds no node voltage")
    return voltages


def sequencer_read(sign, d, level=0.0, levels=None):
    """A read clocked and sampled as the sequencer does it; levels (T, U and L) stand in for the others."""
    read = {"sign": sign, "d": d, "level": level, "clock": TIMING["clock"], "stop": TIMING["sample"] + 5e-9}
    if levels is not None:
        read["levels"] = dict(levels)
    return read


def read_bit(wave, vdd, t=T_SAMPLE):
    times, edge, _, ln, lp = wave[:5]
    return latch_bit(times, edge, ln, lp, vdd, t)


# THRESHOLDS

def thresholds(bench, name, cases, limit=None, flat=False, sweep=SWEEP, resolution=None):
    """Clocked thresholds of several cases, each a (sign, level of T); DC sweeps share one run and
    the clocked reads of each round share another.

    Returns per case a dict of the clocked threshold, the DC crossing, whether the reads confirmed
    it, the half-width of the clocked bracket, its ends and the sweep data, or the MeasureError that
    stopped it. flat adds, under 'flat', the bump tail drain-source voltages of a flat dark pixel.
    resolution bisects every bracket to that width (ClockedSearch), and limit counts each case's reads.
    """
    data = bench.sweeps(f"{name}_dc", cases, sweep=sweep, flat=flat)
    found, searches = {}, {}
    if flat:
        found["flat"] = data["flat"]
    for label, (sign, level) in cases.items():
        try:
            dc = rising_crossing(data[label][0], data[label][1])
            searches[label] = ClockedSearch(dc, resolution=resolution, limit=limit)
        except MeasureError as error:
            found[label] = error
    round_number = 0
    while searches:
        round_number += 1
        wanted = []
        for label in list(searches):
            try:
                wanted += [(label, d) for d in searches[label].wanted()]
            except MeasureError as error:
                found[label] = error
                del searches[label]
        if not wanted:
            break
        waves = bench.reads(f"{name}_r{round_number}", [sequencer_read(cases[label][0], d, cases[label][1])
                                                         for label, d in wanted])
        for (label, d), wave in zip(wanted, waves):
            if label not in searches:
                continue
            try:
                searches[label].record(d, read_bit(wave, bench.vdd))
            except MeasureError as error:
                found[label] = error
                del searches[label]
        for label in [label for label, search in searches.items() if search.done()]:
            search = searches.pop(label)
            found[label] = {"thr": search.value(), "dc": search.dc, "agreed": search.agreed(),
                            "bracket": (search.high - search.low) / 2, "low": search.low, "high": search.high,
                            "data": data[label]}
    return found


def threshold_lines(results):
    """Printed figures of the four signs' clocked thresholds, and whether any sign is missing."""
    lines = []
    failed = False
    measured = {sign: result for sign, result in results.items() if isinstance(result, dict)}
    for sign, result in results.items():
        if not isinstance(result, dict):
            lines.append(f"thr_mv ({sign}) not measured: {result}")
    # All four sign cases or none, so that a row is never judged on the cases that happened to resolve
    if set(measured) == set(SIGNS):
        for sign in SIGNS:
            lines.append(f"thr_mv = {measured[sign]['thr'] * 1e3:.2f}")
    else:
        failed = True
        for sign, result in measured.items():
            lines.append(f"thr_partial_{sign}_mv = {result['thr'] * 1e3:.2f}")
    for sign, result in measured.items():
        lines.append(f"dc_{sign}_mv = {result['dc'] * 1e3:.2f}")
        lines.append(f"diff_{sign}_mv = {(result['thr'] - result['dc']) * 1e3:.2f}")
        # the clocked threshold is known only to lie between these two reads
        lines.append(f"low_{sign}_mv = {result['low'] * 1e3:.2f}")
        lines.append(f"high_{sign}_mv = {result['high'] * 1e3:.2f}")
    return lines, failed


def threshold_bench(bench):
    results = thresholds(bench, "thr", {sign: (sign, 0.0) for sign in SIGNS}, flat=True)
    tails = results.pop("flat")
    lines, failed = threshold_lines(results)
    for line in lines:
        print(line)

    # flat dark pixel, the lower of its two bump tails
    print(f"tail_vds_mv = {worst(tails, largest=False)[1] * 1e3:.1f}")
    return failed


# THRESHOLD SETTINGS

def setting_sweep(code):
    """DC sweep of the difference around a code's setting, from 60 mV below it to 50 mV above in 10 mV steps."""
    if isinstance(code, bool) or code not in range(len(SETTINGS)):
        raise MeasureError(f"threshold code {code!r} is not one of 0 to {len(SETTINGS) - 1}")
    setting = SETTINGS[code]
    return (round(setting - 0.06, 6), round(setting + 0.05, 6), SWEEP[2])


def no_edge_levels(vdd, step=0.2):
    """T, U and L of the flat areas and the one-axis steps, none of which may read as an edge.

    A brighter node lies lower. A step darker than the other two lifts it to the reset level and
    takes the other two down by step, so that no node goes above the reset level.
    """
    if not 0 < step < vdd:
        raise MeasureError(f"a step of {step!r} V does not fit under a {vdd!r} V reset level")
    top, low = vdd, vdd - step
    flats = {"flat_reset": {"T": top, "U": top, "L": top},
             "flat_low": {"T": low, "U": low, "L": low}}
    steps = {"u_brighter": {"T": top, "U": low, "L": top},
             "u_darker": {"T": low, "U": top, "L": low},
             "l_brighter": {"T": top, "U": top, "L": low},
             "l_darker": {"T": low, "U": low, "L": top}}
    return {"flat": flats, "step": steps}


def count_edges(groups, bits):
    """Edge bits per group, and the names of the reads that gave one.

    groups maps each group to its reads' names, in the order in which bits holds their bits.
    """
    names = [(group, label) for group, labels in groups.items() for label in labels]
    if not names or len(bits) != len(names):
        raise MeasureError(f"{len(bits)} bits read for {len(names)} reads")
    counts = {group: 0 for group in groups}
    edges = []
    for (group, label), bit in zip(names, bits):
        if not isinstance(bit, bool):
            raise MeasureError(f"{label} read {bit!r}, not a bit")
        if bit:
            counts[group] += 1
            edges.append(label)
    return counts, edges


def no_edge_bench(bench, step=0.2):
    """Flat areas and one-axis steps read as the sequencer reads, after the thresholds' sweeps."""
    cases = no_edge_levels(bench.vdd, step)
    reads = [sequencer_read(None, None, levels=levels) for group in cases.values() for levels in group.values()]
    waves = bench.reads("no_edge", reads)
    counts, edges = count_edges({group: list(labels) for group, labels in cases.items()},
                                [read_bit(wave, bench.vdd) for wave in waves])
    return [f"flat_edges = {counts['flat']}", f"step_edges = {counts['step']}",
            f"note: flat_edges counts the edge bits of flat areas at the reset level and {step * 1e3:.0f} mV below it; "
            f"step_edges those of U brighter, U darker, L brighter and L darker by {step * 1e3:.0f} mV than the other "
            f"two, which are equal; every read is clocked and sampled as the sequencer does it; "
            f"reads with an edge: {', '.join(edges) or 'none'}"]


def setting_decision(bench, thr):
    """Decision time from WORD at the setting, 20 mV either way of the clocked threshold of sign pp."""
    word_rest(bench, "decision_word_rest")
    lines, name = decision_lines(decision_reads(bench, ["pp"], {"pp": thr}, name="decision_word"))
    return lines + [f"note: time_ns counts from WORD, which rises with EN from rows at rest with their loads off, "
                    f"20 mV either way of the clocked threshold of sign pp ({thr * 1e3:.2f} mV), worst read {name}"]


def setting_bench(bench, flat_and_steps=False, decision=False):
    """Clocked thresholds of the four signs at the bench's code, then its extra reads; True where a figure is missing."""
    print(f"note: threshold code {bench.code}, programmed difference {SETTINGS[bench.code] * 1e3:.0f} mV")
    results = thresholds(bench, "thr", {sign: (sign, 0.0) for sign in SIGNS}, sweep=setting_sweep(bench.code))
    lines, failed = threshold_lines(results)
    for line in lines:
        print(line)
    if flat_and_steps:
        try:
            for line in no_edge_bench(bench):
                print(line)
        except MeasureError as error:
            failed = True
            print(f"flat_edges and step_edges not measured: {error}")
    if decision:
        pp = results.get("pp")
        try:
            if not isinstance(pp, dict):
                raise MeasureError(f"no clocked threshold for pp: {pp}")
            for line in setting_decision(bench, pp["thr"]):
                print(line)
        except MeasureError as error:
            failed = True
            print(f"time_ns not measured: {error}")
    return failed


# DECISION

def decision_reads(bench, signs, thr, overdrive=0.02, limit=3, name="decision"):
    """Earliest clock delay at which the reads at the clocked threshold plus and minus overdrive are right.

    One unclocked read a side gives the preamp output over the whole read. The candidate delay is the
    earliest clock cycle after EQ from which the output stays on the right side up to the sequencer's
    clock. A single-clock read at the candidate confirms it, with a second one where the output later
    comes closer to the decision than at the candidate; a wrong read moves the candidate a cycle later.
    Delays count from the read's start, EN, and the reads take the bench's rows as they are set.
    Returns per (sign, expect) the delay, the latch's resolution there and the dip of VBNC.
    """
    sides = [(sign, expect) for sign in signs for expect in (True, False)]
    levels = {side: thr[side[0]] + (overdrive if side[1] else -overdrive) for side in sides}
    traces = bench.reads(f"{name}_trace", [{"sign": sign, "d": levels[(sign, expect)], "level": 0.0, "clock": None,
                                            "stop": TIMING["clock"] + 5e-9} for sign, expect in sides])
    grid = [TIMING["eq"] + index * CYCLE for index in range(round((TIMING["clock"] - TIMING["eq"]) / CYCLE) + 1)]
    found, pending = {}, {}
    for side, wave in zip(sides, traces):
        # VBNC, the bias line of the preamp tails and the replica's loads
        times, out, vbn = [t - T_READ for t in wave[0]], wave[6], wave[5]
        signed = [value if side[1] else -value for value in out]
        found[side] = {"vbn_dip": dip(times, vbn, -1e-9, 0.0, TIMING["clock"]), "signed": (times, signed)}
        pending[side] = first_settled(times, signed, grid, LATCH_OFFSET)
    checks = 0
    while pending:
        checks += 1
        if checks > limit:
            raise MeasureError(f"no confirmed delay after {limit} rounds of single-clock reads")
        wanted = []
        for side, delay in pending.items():
            times, signed = found[side]["signed"]
            later = [clock for clock in grid if clock >= delay]
            closest = min(later, key=lambda clock: level_at(times, signed, clock))
            wanted += [(side, delay)] + ([(side, closest)] if closest != delay else [])
        waves = bench.reads(f"{name}_check{checks}", [
            {"sign": side[0], "d": levels[side], "level": 0.0, "clock": clock, "stop": clock + 60e-9}
            for side, clock in wanted])
        right = {}
        for (side, clock), wave in zip(wanted, waves):
            right.setdefault(side, []).append(read_bit(wave, bench.vdd, T_READ + clock + 55e-9) == side[1])
            if clock == pending[side]:
                times, edge, clk, ln, lp = wave[:5]
                found[side]["resolution"] = resolution(times, clk, ln, lp, bench.vdd, T_READ + clock)
        for side in list(pending):
            if all(right[side]):
                found[side]["delay"] = pending.pop(side)
            else:
                later = [clock for clock in grid if clock > pending[side]]
                if not later:
                    raise MeasureError(f"{side[0]} {'edge' if side[1] else 'no edge'}: wrong at the sequencer's clock")
                pending[side] = later[0]
    return found


# The shunt that the runs timed from WORD must carry, whatever OPTIONS holds. Without a shunt the
# point with the read rows' loads off fell to the transient fallback at ss_cold in 9 of 14 tries of
# held rows and nodesets; with 1e16 ohm, the 4 of those that were tried again converged. On the
# redrawn column 1e16 ohm no longer did, and OPTIONS now carries 1e15 ohm for every run.
RSHUNT = "rshunt=1e15"


def word_rest(bench, name):
    """Sets the bench's clocked reads to turn the read rows' WORD on with EN, from their own point at rest.

    The point starts from the nodesets of the point with WORD on, less the rows whose WORD differs,
    and these runs add RSHUNT to the options. This point and every later run of the bench fail where
    their operating point converged only by ngspice's transient fallback.
    """
    bench.word_ahead = False
    bench.refuse_fallback = True
    if RSHUNT not in bench.options:
        bench.options = bench.options.replace(".option ", f".option {RSHUNT} ", 1)
    bench.rest_point(name)


def decision_lines(found, suffix=""):
    """Printed figures of one set of decision reads; suffix marks the set."""
    timed = decision_time({f"{sign}_{'edge' if expect else 'none'}": value
                           for (sign, expect), value in found.items()}, TIMING["clock"])
    dips = {f"{sign}_{'edge' if expect else 'none'}": value["vbn_dip"] for (sign, expect), value in found.items()}
    lines = [f"time{suffix}_ns = {timed['time'] * 1e9:.1f}", f"margin{suffix}_ns = {timed['margin'] * 1e9:.1f}",
             f"vbnc_dip{suffix}_mv = {worst(dips)[1] * 1e3:.2f}"]
    lines += [f"time{suffix}_{key}_ns = {value * 1e9:.1f}" for key, value in sorted(timed["times"].items())]
    return lines, timed["worst"]


def decision_bench(bench, signs):
    """Printed lines of the decision, yielded as they are found.

    The sequencer's figure from EN comes first, so that it is printed even where the reads timed
    from WORD fail.
    """
    cases = {sign: (sign, 0.0) for sign in signs}
    # the preamp's gain is a slope at the crossing, so this sweep keeps 5 mV steps
    results = thresholds(bench, "decision", cases, sweep=FINE_SWEEP)
    for sign, result in results.items():
        if not isinstance(result, dict):
            raise MeasureError(f"no clocked threshold for {sign}: {result}")
    pp = results.get("pp")
    if pp is not None:
        d, out, bitline, ptail = pp["data"]
        dc = pp["dc"]
        yield f"preamp_gain = {slope_at(d, out, dc) / slope_at(d, bitline, dc):.2f}"
        yield f"ptail_vds_mv = {level_at(d, ptail, dc) * 1e3:.1f}"
    thr = {sign: results[sign]["thr"] for sign in signs}
    shown = ", ".join(f"{sign} {value * 1e3:.2f} mV" for sign, value in thr.items())
    yield (f"note: overdrive of 20 mV either way of the clocked threshold of the sequencer's read "
           f"(WORD on a step ahead, clock {TIMING['clock'] * 1e9:.0f} ns after EN): {shown}")

    # sequencer's read, WORD on a step ahead and timed from EN
    lines, name = decision_lines(decision_reads(bench, signs, thr), "_en")
    yield from lines
    yield f"note: time_en_ns is the sequencer's read from EN with WORD on a step ahead, worst read {name}"

    # the row's read, WORD of both rows rising with EN from rest with the loads off
    word_rest(bench, "decision_word_rest")
    lines, name = decision_lines(decision_reads(bench, signs, thr, name="decision_word"))
    yield from lines
    yield f"note: time_ns counts from WORD, which rises with EN from rows at rest with their loads off, worst read {name}"


# SENSE-NODE RANGE

def walk_levels(crossings, low, high, clocked, most=3):
    """Last good and first bad level, each level that DC calls bad judged by clocked reads.

    crossings holds each level's DC threshold, or None where the sweep found no single crossing.
    clocked(index) gives the bits read at the low and the high limit at that level: no edge and an
    edge put the threshold within limits, and the level is good. Returns the last good index, the
    first bad one (None when every level is good) and the levels that the clocked reads made good.
    At ss_cold a DC sweep point now and then settled on a wrong bitline current, so a single
    sweep can call a good level bad. At most most levels are read, and more fail.
    """
    judged, overruled = list(crossings), []
    while True:
        last_good, first_bad = range_levels(judged, low, high)
        if first_bad is None:
            return last_good, None, overruled
        if len(overruled) == most:
            raise MeasureError(f"more than {most} levels that DC calls bad read good when clocked")
        at_low, at_high = clocked(first_bad)
        if at_low or not at_high:
            return last_good, first_bad, overruled
        overruled.append(first_bad)
        judged[first_bad] = (low + high) / 2


# T stepped down in 20 mV steps to 300 mV below the reset level, beyond the 200 mV that the
# specification asks for; a finer or deeper walk cost 13 CPU minutes at ss_cold
def sense_range(bench, low=0.09, high=0.15, step=0.02, levels=16):
    """T stepped down from the reset level, U and L brighter; span to the lowest node of the last good triple.

    The last good level is confirmed by a clocked threshold and each level that DC calls bad by clocked
    reads at the two limits (walk_levels), so that the span does not rest on DC alone.
    """
    data = bench.sweeps("range_dc", {"pp": ("pp", 0.0)}, levels=(0.0, step * (levels - 1), step))["pp"]
    per = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1
    if len(data[0]) != per * levels:
        raise MeasureError(f"the nested sweep gave {len(data[0])} points, not {per * levels}")
    crossings = []
    for index in range(levels):
        try:
            crossings.append(rising_crossing(data[0][index * per:(index + 1) * per], data[1][index * per:(index + 1) * per]))
        except MeasureError:
            crossings.append(None)

    def clocked(index):
        waves = bench.reads(f"range_bad{index}", [sequencer_read("pp", low, index * step),
                                                   sequencer_read("pp", high, index * step)])
        return tuple(read_bit(wave, bench.vdd) for wave in waves)

    last_good, first_bad, overruled = walk_levels(crossings, low, high, clocked)
    if last_good is None:
        raise MeasureError("no level of T gives a threshold within limits")
    cases = {"good": ("pp", last_good * step)}
    result = thresholds(bench, "range_good", cases)["good"]
    if not isinstance(result, dict):
        raise MeasureError(f"the last good level is not confirmed: {result}")
    if not low <= result["thr"] <= high:
        raise MeasureError(f"clocked threshold {result['thr'] * 1e3:.1f} mV at the last good level")
    lines = [f"range_thr_mv = {result['thr'] * 1e3:.2f}", f"last_good_level_mv = {last_good * step * 1e3:.0f}",
             f"dc_overruled_levels = {len(overruled)}"]
    for index in overruled:
        lines.append(f"note: at {index * step * 1e3:.0f} mV the DC sweep called the level bad "
                     f"({'no single crossing' if crossings[index] is None else f'{crossings[index] * 1e3:.1f} mV'}), "
                     f"and clocked reads at {low * 1e3:.0f} and {high * 1e3:.0f} mV put the threshold between them")
    if first_bad is None:
        lines.append(f"note: every level down to {(levels - 1) * step * 1e3:.0f} mV is good, so the span is a lower bound")
    else:
        lines.append(f"first_bad_level_mv = {first_bad * step * 1e3:.0f}")
    lines.insert(0, f"span_mv = {(last_good * step + result['thr']) * 1e3:.1f}")
    return lines


# MAIN

def main(mode):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    limits = {"threshold": {"dc": 5, "op": 2, "tran": 20}, "sigma": {"dc": 1, "op": 1, "tran": 5},
              "decision": {"dc": 1, "op": 2, "tran": 24}, "range": {"dc": 2, "op": 2, "tran": 11},
              "setting90": {"dc": 4, "op": 1, "tran": 26}, "setting150": {"dc": 4, "op": 1, "tran": 20},
              "setting180": {"dc": 4, "op": 2, "tran": 34}}
    codes = {"setting90": 0, "setting150": 2, "setting180": 3}
    if mode not in limits:
        print(f"unknown bench {mode}", file=sys.stderr)
        return 2
    bench = Column(folder, header, netlist, vdd, limits[mode], code=codes.get(mode, 1))
    failed = False

    def figure(label, compute):
        nonlocal failed
        try:
            for line in compute():
                print(line)
        except MeasureError as error:
            failed = True
            print(f"{label} not measured: {error}")

    if mode == "threshold":
        try:
            failed = threshold_bench(bench)
        except MeasureError as error:
            failed = True
            print(f"thr_mv and tail_vds_mv not measured: {error}")
    elif mode == "sigma":
        def sigma():
            result = thresholds(bench, "sigma", {"pp": ("pp", 0.0)})["pp"]
            if not isinstance(result, dict):
                raise result
            return [f"thr_mv = {result['thr'] * 1e3:.2f}", f"dc_pp_mv = {result['dc'] * 1e3:.2f}"]
        figure("thr_mv", sigma)
    elif mode == "decision":
        figure("time_ns", lambda: decision_bench(bench, ["pp"]))
    elif mode in codes:
        try:
            failed = setting_bench(bench, flat_and_steps=mode == "setting90", decision=mode == "setting180")
        except MeasureError as error:
            failed = True
            print(f"thr_mv not measured: {error}")
    else:
        figure("span_mv", lambda: sense_range(bench))
    print(f"note: {bench.runs} ngspice runs, {bench.count['dc']} DC sweeps, {bench.count['op']} operating points, "
          f"{bench.count['tran']} transients")
    if failed:
        print("some figures were not measured, so their rows fail")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
