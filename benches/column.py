"""Threshold, sigma, decision and range benches of the slice, run by signoff as commands.

Each crossing comes from a DC sweep of the whole slice (latch in reset, preamp output read)
and is confirmed by clocked transients at the crossing plus and minus 3 mV.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import ClockedSearch, MeasureError, read_table, rising_crossing, slope_at  # noqa: E402

ROWS = 16
TARGET = 8
T_WORD = 0.2e-6
T_CLOCK = T_WORD + 1.7e-6
T_READ = T_CLOCK + 0.2e-6
T_STOP = T_READ + 0.05e-6

# Node offsets below the reset level, in units of the difference, for each sign of (T-U, T-L)
SIGNS = {
    "pp": {"T": 0, "U": 1, "L": 1},
    "mm": {"T": 1, "U": 0, "L": 0},
    "pm": {"T": 1, "U": 2, "L": 0},
    "mp": {"T": 1, "U": 0, "L": 2},
}

# The bias generator has a zero-current state as well, and its start-up acts only in a transient,
# so the operating point is steered into the running state.
NODESET = (".nodeset v(xs.xbias.pg)={vdd-0.4} v(xs.xbias.n1)=0.2 v(xs.xbias.nc)=0.45 v(xs.vbp)={vdd-0.4} "
           "v(xs.vbn)=0.2 v(xs.xbias.kick)=0 v(xs.xbias.run)={vdd}")
OPTIONS = ".option reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear maxord=1 rshunt=1e13"


class Stalled(MeasureError):
    """A simulation that ran out of time; the other cases at this point would stall as well."""


class Slice:
    """Decks of the slice with row TARGET read, and the ngspice runs that make their data."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.runs = {"dc": 0, "tran": 0}
        self.limits = {"dc": 4, "tran": 20}

    def _nodes(self):
        sn = " ".join(f"SNA{r}" for r in range(ROWS)) + " " + " ".join(f"SNB{r}" for r in range(ROWS))
        rows = " ".join(f"{name}{r}" for name in ("WORD", "EN", "RSTIN") for r in range(ROWS))
        return f"XS {sn} {rows} EQ CLK VREF EDGEA EDGEB VDD 0 slice"

    def _common(self, title):
        root = Path(__file__).resolve().parent.parent
        return [title, f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{root}/ip/slice.sp"', OPTIONS,
                "VDD VDD 0 {vdd}", "VREFS VREFS 0 {vref}", "RREF VREFS VREF 1k", self._nodes(), NODESET]

    def _rows(self, clocked):
        """Row, reset and comparator controls; in a clocked read they switch at T_WORD through 2 kohm."""
        lines = []

        def drive(name, node, on, level_before, level_after):
            if clocked and level_before != level_after:
                lines.append(f"V{name} {name}_s 0 PULSE({level_before} {level_after} {T_WORD} 5n 5n 1 2)")
            else:
                lines.append(f"V{name} {name}_s 0 {level_after if on else level_before}")
            lines.append(f"R{name} {name}_s {node} 2k")

        top = "{vdd}"
        for r in range(ROWS):
            read = r in (TARGET, TARGET - 1)
            drive(f"W{r}", f"WORD{r}", True, 0, top if read else 0)
            drive(f"E{r}", f"EN{r}", True, 0, top if r == TARGET else 0)
            drive(f"R{r}", f"RSTIN{r}", True, top if read else 0, top if read else 0)
        drive("EQ", "EQ", True, top, 0)
        if clocked:
            lines.append(f"VCK CLK_s 0 PULSE(0 {top} {T_CLOCK} 5n 5n 1 2)")
        else:
            lines.append("VCK CLK_s 0 0")
        lines.append("RCK CLK_s CLK 2k")
        return lines

    def _sense(self, levels):
        """Sense nodes: the three of the read from levels (expressions), every other at the reset level."""
        lines = []
        for column in "AB":
            for r in range(ROWS):
                name = f"SN{column}{r}"
                level = levels.get(name, "{vdd}")
                if level.startswith("v("):
                    lines.append(f"B{name} {name}_s 0 V={level}")
                else:
                    lines.append(f"V{name} {name}_s 0 {level}")
                lines.append(f"R{name} {name}_s {name} 10k")
        return lines

    def _run(self, kind, name, lines):
        if self.runs[kind] >= self.limits[kind]:
            raise MeasureError(f"no {kind} simulation left after {self.runs[kind]}")
        self.runs[kind] += 1
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join(lines + [".end"]) + "\n")
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise Stalled(f"{name} ran past its 10 minutes") from None
        log.write_text(done.stdout + done.stderr)
        bad = [line for line in (done.stdout + done.stderr).splitlines()
               if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
        if done.returncode or bad:
            print(f"ngspice failed in {name}: {bad[:2] or done.returncode}", file=sys.stderr)
            sys.exit(1)


    @staticmethod
    def target_nodes(sign, high):
        """The sense-node expressions of T, U and L for a sign case, below the level high."""
        offsets = SIGNS[sign]
        where = {"T": f"SNB{TARGET}", "U": f"SNB{TARGET - 1}", "L": f"SNA{TARGET}"}
        return {where[key]: (offset, high) for key, offset in offsets.items()}

    def sweep(self, name, sign, low, high, step):
        """DC sweep of the difference; returns d, preamp output, bitline difference, tail VDS, preamp tail."""
        levels = {node: f"v(top)-{offset}*v(dd)" for node, (offset, _) in self.target_nodes(sign, None).items()}
        lines = self._common(f"{name} sweep") + self._rows(False) + self._sense(levels)
        lines += ["ETOP top 0 VDD 0 1", "VDD_SWEEP dd 0 0.1"]
        unit = f"xs.xbcb.xu{TARGET}.xbu"
        lines += [".control", "set num_threads=1", f"dc VDD_SWEEP {low} {high} {step}",
                  "let out = v(xs.xcmpb.pop) - v(xs.xcmpb.pon)", "let bitline = v(xs.blb) - v(xs.blrb)",
                  f"let tail = v(VDD) - v({unit}.tail)", "let ptail = v(xs.xcmpb.ptail)",
                  f"wrdata {name}.dat out bitline tail ptail", ".endc"]
        self._run("dc", name, lines)
        return read_table(self.folder / f"{name}.dat", 4)

    def read(self, name, sign, d, expect, high=None):
        """One clocked read at difference d; the hold latch starts at the opposite of expect.

        Returns the time series of EDGE and of the preamp output.
        """
        top = float(high if high is not None else self.vdd)
        levels = {node: f"{top - offset * d:.6f}" for node, (offset, _) in self.target_nodes(sign, None).items()}
        lines = self._common(f"{name} read") + self._rows(True) + self._sense(levels)
        q, qb = ("0", "{vdd}") if expect else ("{vdd}", "0")
        lines += [f".ic v(xs.xcmpb.q)={q} v(xs.xcmpb.qb)={qb}"]
        lines += [".control", "set num_threads=1", f"tran 2n {T_STOP} 0 5n",
                  "let out = v(xs.xcmpb.pop) - v(xs.xcmpb.pon)", f"wrdata {name}.dat v(EDGEB) out", ".endc"]
        self._run("tran", name, lines)
        return read_table(self.folder / f"{name}.dat", 2)


def level_at(times, values, t):
    for index in range(1, len(times)):
        if times[index - 1] <= t <= times[index]:
            span = times[index] - times[index - 1]
            return values[index - 1] + (values[index] - values[index - 1]) * ((t - times[index - 1]) / span if span else 0)
    raise MeasureError(f"t = {t:.3g} s is outside the read")


def start_state(times, edge, vdd, expect):
    """The hold latch must still show the opposite of expect just before the clock.

    ngspice drops the initial condition where the operating point falls back to a transient one,
    so a read whose latch started on the wrong side proves nothing.
    """
    level = level_at(times, edge, T_CLOCK - 10e-9)
    if (level > vdd / 2) == expect or abs(level - vdd / 2) < 0.1 * vdd:
        raise MeasureError(f"EDGE is {level:.3f} V before the clock, not the start state of the read")


def edge_bit(times, edge, vdd):
    level = level_at(times, edge, T_READ)
    if abs(level - vdd / 2) < 0.1 * vdd:
        raise MeasureError(f"EDGE is {level:.3f} V at the read, no valid bit")
    return level > vdd / 2


def decision_time(times, edge, vdd, expect):
    """Time from WORD until EDGE reaches its right value to stay, which must happen after the clock."""
    if edge_bit(times, edge, vdd) != expect:
        raise MeasureError("the read gives the wrong bit")
    last = None
    for index in range(1, len(times)):
        before, after = edge[index - 1] - vdd / 2, edge[index] - vdd / 2
        if (before < 0) != (after < 0):
            last = times[index - 1] + (times[index] - times[index - 1]) * (0 - before) / (after - before)
    if last is None:
        raise MeasureError("EDGE never moved from its starting value")
    return last - T_WORD


def threshold(bench, name, sign, low=0.06, high=0.17, step=0.002, top=None):
    """The DC crossing of one sign case, confirmed by clocked reads; in volts, with the sweep data."""
    data = bench.sweep(f"{name}_dc", sign, low, high, step)
    d, out = data[0], data[1]
    dc = rising_crossing(d, out)
    count = [0]

    def clocked(value):
        count[0] += 1
        times, edge, _ = bench.read(f"{name}_tr{count[0]}", sign, value, value > dc, top)
        start_state(times, edge, bench.vdd, value > dc)
        return edge_bit(times, edge, bench.vdd)

    value, agreed = ClockedSearch(clocked).run(dc)
    if not agreed:
        print(f"note: {name} DC crossing {dc * 1e3:.1f} mV, clocked threshold {value * 1e3:.1f} mV")
    return value, data, dc


def main(mode):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Slice(folder, header, netlist, vdd)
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
        # All four sign cases or none, so that a row is never judged on the cases that happened to resolve
        found, tail = {}, None
        for sign in SIGNS:
            try:
                value, data, dc = threshold(bench, f"thr_{sign}", sign)
                found[sign] = value
                if sign == "pp":
                    tail = level_at(data[0], data[3], dc)
            except Stalled as error:
                print(f"thr_mv ({sign}) not measured, and no further case tried: {error}")
                break
            except MeasureError as error:
                print(f"thr_mv ({sign}) not measured: {error}")
        if len(found) == len(SIGNS):
            for sign in SIGNS:
                print(f"thr_mv = {found[sign] * 1e3:.2f}")
        else:
            failed = True
            for sign, value in found.items():
                print(f"{sign}: thr_partial_mv = {value * 1e3:.2f}")
        if tail is not None:
            print(f"tail_vds_mv = {tail * 1e3:.1f}")
    elif mode == "sigma":
        bench.limits = {"dc": 1, "tran": 5}
        figure("thr_mv", lambda: [f"thr_mv = {threshold(bench, 'sigma', 'pp')[0] * 1e3:.2f}"])
    elif mode == "decision":
        bench.limits = {"dc": 1, "tran": 2}

        def decide():
            data = bench.sweep("decision_dc", "pp", 0.06, 0.17, 0.002)
            dc = rising_crossing(data[0], data[1])
            gain = slope_at(data[0], data[1], dc) / slope_at(data[0], data[2], dc)
            lines = [f"preamp_gain = {gain:.2f}", f"ptail_vds_mv = {level_at(data[0], data[4], dc) * 1e3:.1f}"]
            for offset, expect in ((0.02, True), (-0.02, False)):
                times, edge, _ = bench.read(f"decision_{'hi' if expect else 'lo'}", "pp", dc + offset, expect)
                start_state(times, edge, vdd, expect)
                lines.append(f"time_ns = {decision_time(times, edge, vdd, expect) * 1e9:.1f}")
            return lines
        figure("time_ns", decide)
    elif mode == "range":
        figure("span_mv", lambda: sense_range(bench))
    else:
        print(f"unknown bench {mode}", file=sys.stderr)
        return 2
    if failed:
        print("some figures were not measured, so their rows fail")
    return 0


def sense_range(bench, levels=30, step=0.01, low=0.09, high=0.15):
    """T stepped down from the reset level, U and L brighter; span to the last good triple."""
    bench.limits = {"dc": 1, "tran": 10}
    d_low, d_high, d_step = 0.06, 0.17, 0.002
    name = "range_dc"
    lines = bench._common("range sweep") + bench._rows(False)
    levels_expr = {f"SNB{TARGET}": "v(top)-v(dt)", f"SNB{TARGET - 1}": "v(top)-v(dt)-v(dd)", f"SNA{TARGET}": "v(top)-v(dt)-v(dd)"}
    lines += bench._sense(levels_expr)
    lines += ["ETOP top 0 VDD 0 1", "VDD_SWEEP dd 0 0.1", "VDT dt 0 0"]
    lines += [".control", "set num_threads=1",
              f"dc VDD_SWEEP {d_low} {d_high} {d_step} VDT 0 {step * (levels - 1):.4f} {step}",
              "let out = v(xs.xcmpb.pop) - v(xs.xcmpb.pon)", f"wrdata {name}.dat out", ".endc"]
    bench._run("dc", name, lines)
    data = read_table(bench.folder / f"{name}.dat", 1)
    per = round((d_high - d_low) / d_step) + 1
    if len(data[0]) != per * levels:
        raise MeasureError(f"the nested sweep gave {len(data[0])} points, not {per * levels}")
    last_good, first_bad = None, None
    for index in range(levels):
        d = data[0][index * per:(index + 1) * per]
        out = data[1][index * per:(index + 1) * per]
        try:
            value = rising_crossing(d, out)
        except MeasureError:
            value = None
        if value is not None and low <= value <= high:
            last_good = (index * step, value)
        else:
            first_bad = index * step
            break
    if last_good is None:
        raise MeasureError("no level of T gives a threshold within limits")
    level, value = last_good
    # clocked reads at the last good level
    count = [0]

    def clocked(d):
        count[0] += 1
        times, edge, _ = bench.read(f"range_tr{count[0]}", "pp", d, d > value, bench.vdd - level)
        start_state(times, edge, bench.vdd, d > value)
        return edge_bit(times, edge, bench.vdd)

    confirmed, agreed = ClockedSearch(clocked).run(value)
    if not low <= confirmed <= high:
        raise MeasureError(f"clocked threshold {confirmed * 1e3:.1f} mV at the last good level")
    out = [f"span_mv = {(level + confirmed) * 1e3:.1f}", f"range_thr_mv = {confirmed * 1e3:.2f}"]
    if first_bad is not None:
        out.append(f"first_bad_level_mv = {first_bad * 1e3:.0f}")
    return out


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
