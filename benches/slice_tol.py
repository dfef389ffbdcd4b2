"""Judged pixels of the step pattern read in the column at the slice's tolerances and at ten times tighter ones."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from column import T_SAMPLE, TARGET, TIMING, Column  # noqa: E402
from measure import MeasureError, latch_bit  # noqa: E402
from pattern import EXPECTED, INCLUDE, ROWS, corner_drops  # noqa: E402

OPTION = re.compile(r"(?im)^\.option\s+(.*)$")
TOLERANCES = ("reltol", "abstol", "vntol")
FACTOR = 10


# PATTERN AS READS

def dark_levels(text):
    """Sense-node level of a dark pixel at the comparator clock, per calibrated corner, from the pattern's include."""
    found = {}
    for corner, level in re.findall(r"(?m)^\* (\S+): dark level at the clock (\S+) V\b", text):
        if corner in found:
            raise MeasureError(f"two dark levels for {corner}")
        try:
            found[corner] = float(level)
        except ValueError:
            raise MeasureError(f"dark level {level} of {corner} is not a number") from None
    if not found:
        raise MeasureError("the pattern's include gives no dark level")
    return found


def pattern_triples(corner, text):
    """T, U and L levels in volts of every judged pixel at a corner, with the expected bit.

    Row r of the pattern is read with T at B[r], U at B[r-1] and L at A[r], each the dark level
    less its drop.
    """
    try:
        drops = corner_drops(text)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    darks = dark_levels(text)
    if corner not in drops or corner not in darks:
        raise MeasureError(f"the pattern is not calibrated at {corner}")
    dark, table = darks[corner], drops[corner][1]
    triples = []
    for r in range(1, ROWS):
        levels = {"T": dark - table[r][1] * 1e-3, "U": dark - table[r - 1][1] * 1e-3, "L": dark - table[r][0] * 1e-3}
        triples.append((r, levels, EXPECTED[r]))
    return triples


def pattern_reads(triples):
    """Reads of the triples in the column's row TARGET, clocked and sampled as the sequencer does."""
    return [{"levels": levels, "clock": TIMING["clock"], "stop": TIMING["sample"] + 5e-9} for _, levels, _ in triples]


# OPTIONS

def tightened(options, factor):
    """The .option text with reltol, abstol and vntol divided by factor; each must be there once."""
    values = re.findall(r"(\w+)\s*=\s*(\S+)", options)
    keys = [key.lower() for key, _ in values]
    for key in TOLERANCES:
        if keys.count(key) != 1:
            raise MeasureError(f"the slice deck sets {key} {keys.count(key)} times")
    words = []
    for key, value in values:
        if key.lower() in TOLERANCES:
            try:
                value = f"{float(value) / factor:g}"
            except ValueError:
                raise MeasureError(f"{key}={value} is not a number") from None
        words.append(f"{key}={value}")
    return " ".join(words)


def slice_options(text):
    """The .option line of the slice deck, without its keyword; there must be one."""
    lines = OPTION.findall(text)
    if len(lines) != 1:
        raise MeasureError(f"the slice deck has {len(lines)} .option lines")
    return lines[0].strip()


# DECISIONS

def decision(wave, vdd):
    """The read's bit at the sequencer's sample, or None where the latch has not decided.

    A run that ends before the sample has no bit at all and raises.
    """
    times, edge, _, ln, lp = wave[:5]
    if times[-1] < T_SAMPLE:
        raise MeasureError(f"the read ends at {times[-1] * 1e9:.0f} ns, before the sample")
    try:
        return int(latch_bit(times, edge, ln, lp, vdd, T_SAMPLE))
    except MeasureError:
        return None


def moved_bits(first, second):
    """Decisions that differ between two runs of the same reads; an undecided read in either counts."""
    if len(first) != len(second) or not first:
        raise MeasureError(f"{len(first)} decisions against {len(second)}")
    return sum(1 for one, other in zip(first, second) if one is None or other is None or one != other)


def wrong_bits(bits, expected):
    """Decisions that differ from the pattern's expected bits; an undecided read counts."""
    if len(bits) != len(expected) or not bits:
        raise MeasureError(f"{len(bits)} decisions for {len(expected)} expected bits")
    return sum(1 for bit, want in zip(bits, expected) if bit is None or bit != want)


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        triples = pattern_triples(corner, INCLUDE.read_text())
        options = slice_options((HERE / "slice.sp").read_text())
        runs = {"bench": f".option {options}", "tight": f".option {tightened(options, FACTOR)}"}
    except (MeasureError, OSError) as error:
        print(f"moved_bits not measured: {error}")
        return 0
    reads = pattern_reads(triples)

    # the two tolerances side by side, each its own ngspice process
    def run(name):
        bench = Column(folder, header, netlist, vdd, {"op": 1, "tran": len(reads)}, options=runs[name])
        return bench.reads(f"tol_{name}", reads, rest=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, name) for name in runs}
    try:
        waves = {name: future.result() for name, future in futures.items()}
    except MeasureError as error:
        print(f"moved_bits not measured: {error}")
        return 1

    try:
        bits = {name: [decision(wave, vdd) for wave in waves[name]] for name in runs}
        expected = [want for _, _, want in triples]
        moved = moved_bits(bits["bench"], bits["tight"])
        wrong = {name: wrong_bits(bits[name], expected) for name in runs}
    except MeasureError as error:
        print(f"moved_bits not measured: {error}")
        return 0
    print(f"moved_bits = {moved}")
    print(f"wrong_bits = {wrong['bench']}")
    print(f"wrong_bits_tight = {wrong['tight']}")
    for name in runs:
        shown = " ".join("-" if bit is None else str(bit) for bit in bits[name])
        print(f"note: {name} reads of rows 1 to {ROWS - 1} in row {TARGET} of the column: {shown}")
    print(f"note: {runs['bench']} against {runs['tight']}, corner {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
