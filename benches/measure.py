"""Measurements shared by the column benches: crossings, clocked confirmation and bits."""

import math
import re


class MeasureError(Exception):
    """Raised when an input can't give a figure, so the bench prints none."""


def read_table(path, vectors):
    """The scale and each vector of an ngspice wrdata file, as lists.

    wrdata writes every vector beside its own copy of the scale, so n vectors make 2n columns.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"no data file {path}: {error}") from None
    columns = [[] for _ in range(vectors + 1)]
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * vectors:
            raise MeasureError(f"{path} line {number}: {len(words)} fields, expected {2 * vectors}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path} line {number}: not a finite number")
        columns[0].append(values[0])
        for vector in range(vectors):
            columns[vector + 1].append(values[2 * vector + 1])
    if not columns[0]:
        raise MeasureError(f"{path} holds no data")
    return columns


def rising_crossing(xs, ys):
    """The x at which y goes from below zero to above it, by linear interpolation.

    The sweep must start below zero, end above it and cross exactly once, because a
    threshold that is not bracketed, or is crossed twice, has no single value.
    """
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a crossing needs two equal sweeps of at least two points")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise MeasureError("the sweep is not increasing")
    if ys[0] >= 0 or ys[-1] <= 0:
        raise MeasureError(f"the sweep does not bracket a crossing (from {ys[0]:.4g} to {ys[-1]:.4g})")
    found = []
    for index in range(1, len(xs)):
        low, high = ys[index - 1], ys[index]
        if (low < 0) != (high < 0):
            found.append(xs[index - 1] + (xs[index] - xs[index - 1]) * (0 - low) / (high - low))
    if len(found) != 1:
        raise MeasureError(f"the sweep crosses zero {len(found)} times")
    return found[0]


def slope_at(xs, ys, x):
    """dy/dx of a sampled curve at x, from the two samples around it."""
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            step = xs[index] - xs[index - 1]
            if step == 0:
                break
            return (ys[index] - ys[index - 1]) / step
    raise MeasureError(f"{x:.4g} is outside the sweep")


class ClockedSearch:
    """Confirms a DC threshold with clocked reads, and bisects the clocked bracket.

    A read at d gives True for an edge, and edges lie above the threshold. The DC crossing is
    confirmed by reads at dc - step and dc + step. If both reads agree, the bracket is widened
    once by span on their side. The bracket is then bisected until it is no wider than resolution.
    Without a resolution, a confirmed bracket is kept whole (the DC crossing is the answer) and a
    widened one is bisected to step. The search asks for its reads through wanted() and takes their
    bits through record(), so that the reads of several searches can share one simulation. limit
    counts reads, and by default allows the most that the resolution can need. A search that runs
    out of reads or can't bracket the flip raises MeasureError.
    """

    def __init__(self, dc, step=3e-3, span=12e-3, resolution=None, limit=None):
        if resolution is not None and not resolution > 0:
            raise MeasureError(f"a clocked search can't resolve {resolution!r} V")
        self.dc, self.step, self.span, self.resolution = dc, step, span, resolution
        self.limit = most_reads(step, span, resolution) if limit is None else limit
        self.bits = {}
        self.low, self.high = dc - step, dc + step
        self.widened = False
        self.checked = False

    @property
    def reads(self):
        return len(self.bits)

    def width(self):
        """The widest bracket that ends the search."""
        if self.resolution is not None:
            return self.resolution
        return self.step if self.widened else 2 * self.step

    def wanted(self):
        """The differences to read next, none once the bracket is found."""
        if self.done():
            return []
        if self.reads == 0:
            return self._ask([self.low, self.high])
        if self.low not in self.bits or self.high not in self.bits:
            raise MeasureError("a clocked read of the bracket is missing")

        # first pair, read at the DC crossing plus and minus step
        if not self.checked:
            self.checked = True
            low_edge, high_edge = self.bits[self.low], self.bits[self.high]
            if low_edge and not high_edge:
                raise MeasureError("clocked reads give an edge below the threshold and none above it")
            if low_edge or not high_edge:
                self.widened = True
                if not high_edge:
                    self.low, self.high = self.high, self.high + self.span
                    target = self.high
                else:
                    self.low, self.high = self.low - self.span, self.low
                    target = self.low
                return self._ask([target])

        # bisection
        if not self.bits[self.high]:
            raise MeasureError(f"no clocked edge up to {self.high * 1e3:.1f} mV")
        if self.bits[self.low]:
            raise MeasureError(f"clocked edge still at {self.low * 1e3:.1f} mV")
        return self._ask([(self.low + self.high) / 2])

    def _ask(self, values):
        if self.reads + len(values) > self.limit:
            raise MeasureError(f"no clocked read left after {self.reads}")
        return values

    def record(self, d, edge):
        self.bits[d] = bool(edge)
        if self.low < d < self.high:
            if edge:
                self.high = d
            else:
                self.low = d

    def done(self):
        if self.low not in self.bits or self.high not in self.bits:
            return False
        if self.bits[self.low] or not self.bits[self.high]:
            return False
        return self.high - self.low <= self.width() * 1.001

    def agreed(self):
        """Whether the first two reads confirmed the DC crossing."""
        return self.done() and not self.widened

    def bracket(self):
        """The last difference read without an edge and the first read with one."""
        if not self.done():
            raise MeasureError("the clocked search has not bracketed the threshold")
        return self.low, self.high

    def value(self):
        """The middle of the clocked bracket."""
        low, high = self.bracket()
        return (low + high) / 2

    def run(self, read):
        """Runs the search with one read at a time; returns the threshold and whether DC was confirmed."""
        while not self.done():
            for d in self.wanted():
                self.record(d, read(d))
        return self.value(), self.agreed()


def most_reads(step=3e-3, span=12e-3, resolution=None):
    """Reads that a clocked search needs at most: the first pair, the widening read and the halvings."""
    def halvings(width, target):
        count = 0
        while width > target * 1.001:
            width /= 2
            count += 1
        return count

    confirmed = 2 + halvings(2 * step, 2 * step if resolution is None else resolution)
    widened = 3 + halvings(span, step if resolution is None else resolution)
    return max(confirmed, widened)


# SEQUENCER TIMING

def localparams(text, names):
    """Integer localparams of a SystemVerilog module, by name; each must be defined exactly once."""
    pattern = re.compile(r"^\s*localparam\s+(?:int\s+unsigned\s+|int\s+|integer\s+)?(\w+)\s*=\s*([^;]*);", re.M)
    found = {}
    for name, value in pattern.findall(text):
        if name in names:
            if name in found:
                raise MeasureError(f"localparam {name} is defined twice")
            if not re.fullmatch(r"\s*\d+\s*", value):
                raise MeasureError(f"localparam {name} = {value.strip()} is not a whole number")
            found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"localparam {', '.join(missing)} not found")
    return found


# WAVEFORMS

def level_at(times, values, t):
    """A sampled waveform at t, by linear interpolation."""
    for index in range(1, len(times)):
        if times[index - 1] <= t <= times[index]:
            span = times[index] - times[index - 1]
            return values[index - 1] + (values[index] - values[index - 1]) * ((t - times[index - 1]) / span if span else 0)
    raise MeasureError(f"t = {t:.4g} s is outside the run")


def crossing_after(times, values, level, after, rising):
    """The first time after `after` at which the waveform passes level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            start = max(times[index - 1], after)
            fraction = (0 - before) / (now - before)
            return max(start, times[index - 1] + (times[index] - times[index - 1]) * fraction)
    raise MeasureError(f"the waveform does not pass {level:.3g} after {after:.4g} s")


def dip(times, values, reference, start, stop):
    """How far the waveform falls in [start, stop] below its level at the time reference."""
    level = level_at(times, values, reference)
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise MeasureError(f"no sample between {start:.4g} and {stop:.4g} s")
    return level - min(inside + [level_at(times, values, stop)])


# CLOCKED BITS

def logic_level(level, vdd):
    """True or False against half the supply, None within 10% of the supply around it."""
    if abs(level - vdd / 2) < 0.1 * vdd:
        return None
    return level > vdd / 2


def latch_bit(times, edge, ln, lp, vdd, t):
    """The bit at t, with the StrongARM outputs showing that the latch decided it.

    The hold stage keeps its old bit when the latch does not resolve, so EDGE alone can't tell a
    decided read from its start state. EDGE high goes with ln low.
    """
    bit = logic_level(level_at(times, edge, t), vdd)
    low_n, low_p = level_at(times, ln, t), level_at(times, lp, t)
    if bit is None:
        raise MeasureError(f"EDGE is {level_at(times, edge, t):.3f} V at {t * 1e9:.0f} ns, no valid bit")
    if abs(low_n - low_p) < 0.8 * vdd:
        raise MeasureError(f"the latch has not resolved at {t * 1e9:.0f} ns (ln {low_n:.3f} V, lp {low_p:.3f} V)")
    if bit != (low_n < low_p):
        raise MeasureError(f"EDGE does not follow the latch at {t * 1e9:.0f} ns")
    return bit


def first_settled(times, signed, grid, margin=0.0):
    """The earliest grid time from which the signed waveform stays above margin to its end."""
    if not grid or len(times) != len(signed) or len(times) < 2:
        raise MeasureError("a settled time needs a grid and a waveform")
    if signed[-1] <= margin:
        raise MeasureError(f"the waveform ends short of its margin ({signed[-1]:.4g})")
    last_wrong = max((time for time, value in zip(times, signed) if value <= margin), default=None)
    for time in grid:
        if time > times[-1]:
            break
        if (last_wrong is None or time > last_wrong) and level_at(times, signed, time) > margin:
            return time
    raise MeasureError(f"the waveform does not settle by the last grid time, {grid[-1]:.4g} s")


def resolution(times, clock, ln, lp, vdd, at):
    """Time from the clock edge near `at` to the first latch output falling through half the supply.

    A fast latch can fall before the clock reaches half the supply, so its fall is looked for from
    the clock's 10% point and the time can be slightly negative.
    """
    rise = crossing_after(times, clock, vdd / 2, at - 10e-9, True)
    start = crossing_after(times, clock, 0.1 * vdd, at - 10e-9, True)
    falls = []
    for node in (ln, lp):
        try:
            falls.append(crossing_after(times, node, vdd / 2, start, False))
        except MeasureError:
            pass
    if not falls:
        raise MeasureError(f"neither latch output falls after the clock at {rise * 1e9:.0f} ns")
    return min(falls) - rise


def worst(named, largest=True):
    """The (name, value) pair with the largest value, or the smallest."""
    if not named:
        raise MeasureError("nothing to pick a worst from")
    values = list(named.items())
    for name, value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} is {value!r}, not a number")
    return max(values, key=lambda item: item[1]) if largest else min(values, key=lambda item: item[1])


# DECISION TIME

def decision_time(found, clock):
    """Worst read of a decision: its name and time, the margin to the clock and every read's time.

    found gives per read the confirmed clock delay after the read's start and the latch's
    resolution there. A read's time is the sum of the two. The margin is that of the latest delay
    to the sequencer's clock instant, so it can't be negative.
    """
    if not found:
        raise MeasureError("no decision read to time")
    totals, delays = {}, {}
    for name, value in found.items():
        try:
            delay, latch = value["delay"], value["resolution"]
        except (KeyError, TypeError):
            raise MeasureError(f"{name} has no confirmed delay and resolution") from None
        for label, number in (("delay", delay), ("resolution", latch)):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise MeasureError(f"{name}: {label} is {number!r}, not a number")
        if not 0 <= delay <= clock:
            raise MeasureError(f"{name}: delay {delay * 1e9:.1f} ns is outside the read (clock at {clock * 1e9:.1f} ns)")
        totals[name], delays[name] = delay + latch, delay
    name, total = worst(totals)
    return {"worst": name, "time": total, "margin": clock - max(delays.values()), "times": totals}


# SENSE-NODE RANGE

def range_levels(thresholds, low, high):
    """Indices of the last good level and the first bad one, walking down from the reset level.

    thresholds holds the DC threshold of each level in order, or None where the sweep found
    none. The first bad index is None when every level is good.
    """
    if not thresholds:
        raise MeasureError("no level to judge")
    last_good = None
    for index, value in enumerate(thresholds):
        if value is not None and low <= value <= high:
            last_good = index
        else:
            return last_good, index
    return last_good, None


def bit_errors(expected, measured, vdd):
    """Wrong bits, with each measured level taken against half the supply.

    A level within 10% of the supply around the middle is no bit at all and counts as wrong.
    """
    if len(expected) != len(measured) or not expected:
        raise MeasureError(f"{len(measured)} measured bits for {len(expected)} expected")
    errors = 0
    for want, level in zip(expected, measured):
        if want not in (0, 1):
            raise MeasureError(f"expected bit {want!r} is not 0 or 1")
        if abs(level - vdd / 2) < 0.1 * vdd:
            errors += 1
        elif (level > vdd / 2) != bool(want):
            errors += 1
    return errors


def moved_bits(first, second, vdd):
    """Bits that differ between two runs of the same read, each level taken against half the supply.

    An undecided level (within 10% of the supply around the middle) in either run counts as moved.
    """
    if len(first) != len(second) or not first:
        raise MeasureError(f"{len(first)} bits against {len(second)}")
    moved = 0
    for one, other in zip(first, second):
        undecided = abs(one - vdd / 2) < 0.1 * vdd or abs(other - vdd / 2) < 0.1 * vdd
        if undecided or (one > vdd / 2) != (other > vdd / 2):
            moved += 1
    return moved
