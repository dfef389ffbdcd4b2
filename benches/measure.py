"""Measurements shared by the column benches: crossings, clocked confirmation and bits."""

import math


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
    """Confirms a DC threshold with clocked reads, and bisects where they disagree.

    read(d) returns True for an edge at difference d. Edges lie above the threshold. The DC
    crossing is confirmed by reads at dc - step and dc + step. If both reads agree, the bracket
    is widened once by span on their side and then bisected down to resolution. A search that
    runs out of reads or can't bracket the flip raises MeasureError.
    """

    def __init__(self, read, step=3e-3, span=12e-3, resolution=3e-3, limit=5):
        self.read, self.step, self.span, self.resolution, self.limit = read, step, span, resolution, limit
        self.reads = 0

    def _read(self, d):
        if self.reads >= self.limit:
            raise MeasureError(f"no clocked read left after {self.reads}")
        self.reads += 1
        return bool(self.read(d))

    def run(self, dc):
        low, high = dc - self.step, dc + self.step
        low_edge, high_edge = self._read(low), self._read(high)
        if not low_edge and high_edge:
            return dc, True
        if low_edge and not high_edge:
            raise MeasureError("clocked reads give an edge below the threshold and none above it")
        if not high_edge:
            low, high = high, high + self.span
            if not self._read(high):
                raise MeasureError(f"no clocked edge up to {high * 1e3:.1f} mV")
        else:
            low, high = low - self.span, low
            if self._read(low):
                raise MeasureError(f"clocked edge still at {low * 1e3:.1f} mV")
        while high - low > self.resolution * 1.001:
            middle = (low + high) / 2
            if self._read(middle):
                high = middle
            else:
                low = middle
        return (low + high) / 2, False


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
