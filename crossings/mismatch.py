"""Threshold spread of the sigma bench's mismatch runs, per corner, clocked and DC apart.

usage: python3 crossings/mismatch.py CORNER:FOLDER:SEEDS [...] [--out FILE]
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sawgrass.limits.toml"
BENCH = "sigma"
# The sigma bench confirms the DC crossing with reads 3 mV either side and bisects a seed whose reads
# disagree to a 3 mV bracket, whose middle lies 4.5 mV or more from it. A seed is therefore listed from
# 4.5 mV on, less half a printed digit for the rounding of the two figures.
APART_MV = 4.5
ROUNDING_MV = 0.005
CONFIDENCE = 0.95
FIGURES = {"clocked": "thr_mv", "DC": "dc_pp_mv"}


class MismatchError(Exception):
    """Raised when an input can't give a figure."""


# BENCH OUTPUT

def seed_figures(text, source):
    """thr_mv and dc_pp_mv of one seed's output; each must be printed exactly once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1] not in FIGURES.values():
            continue
        if match[1] in found:
            raise MismatchError(f"{source}: {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise MismatchError(f"{source}: {match[1]} = '{match[2]}' is not a number") from None
        if not math.isfinite(value):
            raise MismatchError(f"{source}: {match[1]} = {match[2]} is not a finite number")
        found[match[1]] = value
    missing = [name for name in FIGURES.values() if name not in found]
    if missing:
        raise MismatchError(f"{source}: no {' and no '.join(missing)}")
    return found


def read_run(folder, corner, seeds):
    """Figures of seeds 1 to seeds of one corner's run, and the reason each failed seed gave none."""
    figures, failed = {}, {}
    for seed in range(1, seeds + 1):
        log = Path(folder) / "spec" / BENCH / f"{corner}_sample_{seed}" / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            failed[seed] = f"no output ({error.strerror})"
            continue
        try:
            figures[seed] = seed_figures(text, log)
        except MismatchError as error:
            failed[seed] = str(error).removeprefix(f"{log}: ")
    return figures, failed


def read_limits(path=LIMITS):
    """min and max of the threshold row of the locked limits."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"limits file {path}: {error}") from None
    for row in config.get("spec", []):
        if row.get("name") == "threshold":
            try:
                return float(row["min"]), float(row["max"])
            except (KeyError, TypeError, ValueError):
                break
    raise MismatchError(f"limits file {path} has no threshold row with min and max")


# STATISTICS

def spread(values, confidence=CONFIDENCE):
    """Mean, sample sigma and its two-sided chi-square interval."""
    import numpy
    from scipy import stats

    if len(values) < 2:
        raise MismatchError(f"{len(values)} values give no sigma")
    data = numpy.asarray(values, dtype=float)
    count = len(data)
    mean, sigma = float(data.mean()), float(data.std(ddof=1))
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt((count - 1) / stats.chi2.ppf(1 - tail, count - 1))
    high = sigma * math.sqrt((count - 1) / stats.chi2.ppf(tail, count - 1))
    return {"count": count, "mean": mean, "sigma": sigma, "low": low, "high": high,
            "minus": mean - 3 * sigma, "plus": mean + 3 * sigma}


def apart(figures, limit=APART_MV):
    """Seeds whose clocked threshold lies limit or more from their DC crossing, as (seed, difference)."""
    found = []
    for seed, values in sorted(figures.items()):
        difference = values[FIGURES["clocked"]] - values[FIGURES["DC"]]
        if abs(difference) >= limit - ROUNDING_MV:
            found.append((seed, difference))
    return found


def widest(figures):
    """The seed whose clocked threshold lies furthest from its DC crossing, either way."""
    if not figures:
        raise MismatchError("no seed to pick a widest from")
    return max(((seed, values[FIGURES["clocked"]] - values[FIGURES["DC"]]) for seed, values in figures.items()),
               key=lambda item: abs(item[1]))


# REPORT

def corner_report(corner, seeds, figures, failed, limits):
    """Lines of one corner's report, and whether a spread could not be computed."""
    low, high = limits
    broken = False
    lines = [f"{corner}: {seeds} seeds asked, {len(figures)} with both figures, {len(failed)} failed"]
    for seed, reason in sorted(failed.items()):
        lines.append(f"  failed seed {seed}: {reason}")
    lines.append(f"  {'figure':<18}{'seeds':>6}{'mean':>9}{'sigma':>8}{'sigma 95%':>18}"
                 f"{'mean-3s':>10}{'mean+3s':>10}  {low:g} to {high:g} mV")
    for label, name in FIGURES.items():
        try:
            result = spread([values[name] for values in figures.values()])
        except MismatchError as error:
            lines.append(f"  {label + ' ' + name:<18} no spread: {error}")
            broken = True
            continue
        inside = "met" if low <= result["minus"] and result["plus"] <= high else "NOT MET"
        interval = f"{result['low']:.2f} to {result['high']:.2f}"
        lines.append(f"  {label + ' ' + name:<18}{result['count']:>6}{result['mean']:>9.2f}{result['sigma']:>8.2f}"
                     f"{interval:>18}{result['minus']:>10.2f}{result['plus']:>10.2f}  {inside}")
    far = apart(figures)
    above = sum(1 for _, difference in far if difference > 0)
    lines.append(f"  clocked {APART_MV:g} mV or more from its DC crossing: {len(far)} seeds "
                 f"({above} above, {len(far) - above} below)")
    for seed, difference in far:
        lines.append(f"    seed {seed}: {difference:+.2f} mV, {'above' if difference > 0 else 'below'}")
    if figures:
        seed, difference = widest(figures)
        lines.append(f"  widest clocked less DC: seed {seed}, {difference:+.2f} mV")
    return lines, broken


def parse_run(text):
    match = re.fullmatch(r"([A-Za-z]\w*):(.+):(\d+)", text)
    if not match or int(match[3]) < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER:FOLDER:SEEDS")
    return match[1], Path(match[2]), int(match[3])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", type=parse_run, metavar="CORNER:FOLDER:SEEDS")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    try:
        limits = read_limits()
    except MismatchError as error:
        print(error, file=sys.stderr)
        return 1

    lines, failures, broken = [], 0, False
    for corner, folder, seeds in args.runs:
        figures, failed = read_run(folder, corner, seeds)
        failures += len(failed)
        report, no_spread = corner_report(corner, seeds, figures, failed, limits)
        lines += report + [""]
        broken = broken or no_spread
    lines.append(f"seeds that printed no figure: {failures}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    return 1 if failures or broken else 0


if __name__ == "__main__":
    sys.exit(main())
