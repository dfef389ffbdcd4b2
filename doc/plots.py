#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sawgrass.limits.toml"

SIGNS = ("pp", "mm", "pm", "mp")         # order of the threshold bench's thr_mv lines
VECTORS = ("EDGE", "CLK", "ln", "lp", "VBNC", "out", "BL", "BLR")
BITLINES = ("BL", "BLR")                 # recorded since the decision bench saves v(xs.blb) v(xs.blrb)
READ_CORNER = "tt"
OVERDRIVE_MV = 20
BIN_MV = 2.0
SETTINGS = {"setting90": 90, "setting150": 150, "setting180": 180}   # threshold codes' benches, mV
SETTING_BAND = 0.25                      # rows of the project's own, +/-25% of each setting

SIZE = (6.4, 4.0)
DPI = 100
COLORS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
STYLES = ("-", "--", ":", "-.")

EXTRACTED = "extracted bump column, other blocks schematic"

POINT = re.compile(r"(?P<corner>[A-Za-z][A-Za-z0-9_]*?)_temp_(?P<temp>-?\d+(?:\.\d+)?)_vdd_(?P<vdd>\d+(?:\.\d+)?)")
WHERE = re.compile(r"(?P<corner>[A-Za-z][A-Za-z0-9_]*) temp=(?P<temp>-?\d+(?:\.\d+)?) vdd=(?P<vdd>\d+(?:\.\d+)?)")
SAMPLE = re.compile(r"(?P<corner>[A-Za-z][A-Za-z0-9_]*?)_sample_(?P<seed>\d+)")
SIGMA_WHERE = re.compile(r"(?P<corner>[A-Za-z][A-Za-z0-9_]*), sigma of (?P<count>\d+) samples")


class PlotError(Exception):
    """Raised when a run folder can't give a plot."""


class Gaps:
    """What a run folder lacks for one plot. Fatal unless partial runs are allowed."""

    def __init__(self, partial):
        self.partial = partial
        self.items = []

    def add(self, message):
        if not self.partial:
            raise PlotError(message)
        self.items.append(message)


# PARSERS

def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{source}: '{text}' is not a finite number")
    return value


def figures(text, source):
    """Every 'name = number' line of a bench's output, by name, in the order printed."""
    found = {}
    for index, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("note:"):
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise PlotError(f"{source} line {index}: not a figure: {line}")
        found.setdefault(match[1], []).append(number(match[2], f"{source} line {index}"))
    return found


def point_of_folder(name):
    """(corner, temperature, supply) of a run folder such as ss_cold_temp_-40.0_vdd_1.08."""
    match = POINT.fullmatch(name)
    if not match:
        raise PlotError(f"run folder name {name} is not CORNER_temp_T_vdd_V")
    return match["corner"], float(match["temp"]), float(match["vdd"])


def point_of_where(text):
    """(corner, temperature, supply) of a values.csv place such as 'ss_cold temp=-40.0 vdd=1.08'."""
    match = WHERE.fullmatch(text)
    if not match:
        raise PlotError(f"values.csv place '{text}' is not 'CORNER temp=T vdd=V'")
    return match["corner"], float(match["temp"]), float(match["vdd"])


def sample_of_folder(name):
    match = SAMPLE.fullmatch(name)
    if not match:
        raise PlotError(f"run folder name {name} is not CORNER_sample_N")
    return match["corner"], int(match["seed"])


def threshold_signs(text, source):
    """The four thr_mv of one threshold run, in the order of SIGNS."""
    values = figures(text, source).get("thr_mv", [])
    if len(values) != len(SIGNS):
        raise PlotError(f"{source}: {len(values)} thr_mv lines, expected {len(SIGNS)}")
    return values


def sample_threshold(text, source):
    values = figures(text, source).get("thr_mv", [])
    if len(values) != 1:
        raise PlotError(f"{source}: {len(values)} thr_mv lines, expected 1")
    return values[0]


def band(values):
    """(lowest, middle, highest) of the thresholds at one point."""
    if not values:
        raise PlotError("no thresholds at a point")
    low, high = min(values), max(values)
    return low, (low + high) / 2, high


def spread(values):
    """Mean and sample standard deviation, as signoff's sigma statistic."""
    if len(values) < 2:
        raise PlotError(f"{len(values)} samples give no sigma")
    return statistics.mean(values), statistics.stdev(values)


def read_values(text, source):
    """Rows of spec/values.csv as dicts, with value as a number."""
    lines = list(csv.reader(text.splitlines()))
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != header:
        raise PlotError(f"{source}: header is not {','.join(header)}")
    rows = []
    for index, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise PlotError(f"{source} line {index}: {len(fields)} fields, expected {len(header)}")
        row = dict(zip(header, fields))
        row["value"] = number(row["value"], f"{source} line {index}")
        rows.append(row)
    return rows


def netlist_words(names):
    """Caption words for a run, from the names of the netlists that signoff wrote for it.

    signoff names a block's netlist NAME.schematic.spice when it simulates the schematic and
    NAME.spice when it simulates the extraction of its layout; only the bump column is drawn.
    """
    names = set(names)
    if "bumpcol.spice" in names and "bumpcol.schematic.spice" not in names:
        return EXTRACTED
    if "bumpcol.schematic.spice" in names and "bumpcol.spice" not in names:
        return "all blocks schematic"
    raise PlotError("the run's netlists do not say which bump column it simulated")


def read_trace(text, source):
    """Vectors of a decision_trace wrdata table, by name, with 'time' as the scale.

    wrdata prints each vector beside its own copy of the scale. Tables made before BL and BLR were
    saved hold the first six vectors only.
    """
    rows = []
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) not in (12, 16):
            raise PlotError(f"{source} line {index}: {len(words)} columns, expected 12 or 16")
        if rows and len(words) != len(rows[0]):
            raise PlotError(f"{source} line {index}: {len(words)} columns after {len(rows[0])}")
        values = [number(word, f"{source} line {index}") for word in words]
        if any(values[column] != values[0] for column in range(2, len(values), 2)):
            raise PlotError(f"{source} line {index}: the copies of the time scale differ")
        if rows and values[0] < rows[-1][0]:
            raise PlotError(f"{source} line {index}: time runs backwards")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{source}: {len(rows)} data lines")
    trace = {"time": [row[0] for row in rows]}
    for vector, name in enumerate(VECTORS[:len(rows[0]) // 2]):
        trace[name] = [row[2 * vector + 1] for row in rows]
    return trace


def read_limits(text):
    """Threshold limits, the points of the threshold row and the sigma sample count."""
    import tomllib

    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"limits file: {error}") from None
    specs = {row.get("name"): row for row in config.get("spec", [])}
    for name in ("threshold", "threshold_tight", "threshold_sigma"):
        if name not in specs:
            raise PlotError(f"limits file has no spec row {name}")
    binding, tight = specs["threshold"], specs["threshold_tight"]
    try:
        corners = binding.get("corners") or [corner["name"] for corner in config["corner"]]
        temps, vdds = binding["at"]["temp"], binding["at"]["vdd"]
        limits = {"spec": (binding["min"], binding["max"]), "stretch": (tight["min"], tight["max"])}
        samples = specs["threshold_sigma"]["samples"]
    except (KeyError, TypeError) as error:
        raise PlotError(f"limits file lacks {error}") from None
    points = [(corner, float(temp), float(vdd)) for corner in corners for vdd in vdds for temp in temps]
    return {"corners": corners, "points": points, "limits": limits, "samples": samples}


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None


def read_timing():
    """EN's time in the traces (the read's start) and the sequencer's EQ release and comparator clock after it."""
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import column
    except Exception as error:
        raise PlotError(f"benches/column.py gives no read timing: {error}") from None
    return {"start": column.T_READ, "eq": column.TIMING["eq"], "clock": column.TIMING["clock"]}


# RUN FOLDER

def collect_thresholds(run, setup, rows, gaps):
    folder = run / "spec" / "threshold"
    if not folder.is_dir():
        gaps.add(f"no threshold runs in {folder}")
        return {}
    found = {}
    for child in sorted(path for path in folder.iterdir() if path.is_dir()):
        point = point_of_folder(child.name)
        log = child / "command.log"
        if not log.is_file():
            gaps.add(f"no {log}")
            continue
        try:
            found[point] = threshold_signs(read_text(log), log)
        except PlotError as error:
            gaps.add(str(error))

    expected = setup["points"]
    for point in expected:
        if point not in found:
            gaps.add(f"no thresholds at {describe(point)}")
    for point in found:
        if point not in expected:
            gaps.add(f"thresholds at {describe(point)}, which the threshold row does not ask for")

    # values.csv holds each distinct value of a point once
    listed = {}
    for row in rows:
        if row["row"] == "threshold":
            listed.setdefault(point_of_where(row["where"]), set()).add(round(row["value"], 2))
    for point, values in found.items():
        if listed.get(point) != {round(value, 2) for value in values}:
            gaps.add(f"values.csv disagrees with the threshold run at {describe(point)}")
    for point in listed:
        if point not in found:
            gaps.add(f"values.csv has thresholds at {describe(point)} with no run folder")
    return {point: found[point] for point in expected if point in found}


def collect_settings(run, setup, thresholds, gaps):
    """Thresholds of each threshold setting at each corner, {(corner, setting): four values}.

    The settings' benches run at each corner's own point; the 120 mV setting is the threshold
    bench's, whose four points at a corner are pooled into one bar.
    """
    found = {}
    for bench, setting in SETTINGS.items():
        for corner in setup["corners"]:
            log = run / "spec" / bench / corner / "command.log"
            if not log.is_file():
                gaps.add(f"no {log}")
                continue
            try:
                found[(corner, setting)] = threshold_signs(read_text(log), log)
            except PlotError as error:
                gaps.add(str(error))
    for corner in setup["corners"]:
        pooled = [value for point, values in thresholds.items() if point[0] == corner for value in values]
        if pooled:
            found[(corner, 120)] = pooled
        else:
            gaps.add(f"no 120 mV thresholds at {corner}")
    return found


def collect_sigma(run, setup, rows, gaps):
    folder = run / "spec" / "sigma"
    if not folder.is_dir():
        gaps.add(f"no sigma runs in {folder}")
        return []
    values = []
    for child in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, _ = sample_of_folder(child.name)
        if corner != READ_CORNER:
            gaps.add(f"sigma sample {child.name} is not at {READ_CORNER}")
            continue
        log = child / "command.log"
        if not log.is_file():
            gaps.add(f"no {log}")
            continue
        try:
            values.append(sample_threshold(read_text(log), log))
        except PlotError as error:
            gaps.add(str(error))
    if len(values) != setup["samples"]:
        gaps.add(f"{len(values)} sigma samples with thr_mv, expected {setup['samples']}")

    listed = [row for row in rows if row["row"] == "threshold_sigma"]
    if len(listed) != 1:
        gaps.add(f"values.csv has {len(listed)} threshold_sigma rows, expected 1")
    elif len(values) >= 2:
        match = SIGMA_WHERE.fullmatch(listed[0]["where"])
        if not match or int(match["count"]) != len(values):
            gaps.add(f"values.csv's sigma is of another sample count: '{listed[0]['where']}'")
        elif abs(spread(values)[1] - listed[0]["value"]) > 0.01:
            gaps.add(f"values.csv's sigma {listed[0]['value']:.3f} mV is not that of the sample folders")
    if len(values) < 2:
        gaps.add("fewer than two sigma samples to plot")
        return []
    return values


def collect_reads(run, timing, gaps):
    folder = run / "spec" / "decision"
    if not folder.is_dir():
        gaps.add(f"no decision runs in {folder}")
        return None
    corner = folder / READ_CORNER
    if not corner.is_dir():
        gaps.add(f"no decision run at {READ_CORNER} in {folder}")
        others = sorted(path for path in folder.iterdir() if path.is_dir())
        if not others:
            return None
        corner = others[0]
    traces = []
    for index in (0, 1):
        path = corner / f"decision_trace_{index}.dat"
        if not path.is_file():
            gaps.add(f"no {path}")
            return None
        trace = read_trace(read_text(path), path)
        if trace["time"][-1] < timing["start"] + timing["clock"] - 1e-12:
            raise PlotError(f"{path} ends before the sequencer's clock, so it was made with another sequencer")
        traces.append(trace)
    if any(name not in trace for trace in traces for name in BITLINES):
        gaps.add(f"the decision traces in {corner} hold no BL and BLR")
    return {"corner": corner.name, "edge": traces[0], "none": traces[1]}


def describe(point):
    corner, temp, vdd = point
    return f"{corner} {temp:g} C {vdd:.2f} V"


# PLOTS

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError(f"matplotlib is not installed for {sys.executable}") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def caption(figure, label, words, gaps, extra=""):
    parts = [label, words] + ([extra] if extra else [])
    if gaps.items:
        parts.append(f"PARTIAL DATA, {len(gaps.items)} missing")
    figure.text(0.01, 0.015, "; ".join(parts), fontsize=7.5, ha="left", va="bottom")


def save(figure, path, plt):
    # without the Software key, reruns on the same data give the same bytes
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path}")


def plot_thresholds(plt, found, setup, words, label, gaps, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.70, bottom=0.19, top=0.91)

    # one line per corner and supply, bars spanning the four signs
    series = {}
    for point, values in found.items():
        corner, temp, vdd = point
        series.setdefault((corner, vdd), []).append((temp, *band(values)))
    vdds = sorted({vdd for _, vdd in series})
    keys = sorted(series, key=lambda key: (setup["corners"].index(key[0]), key[1]))
    for index, key in enumerate(keys):
        corner, vdd = key
        color = COLORS.get(corner, f"C{index}")
        shift = (index - (len(keys) - 1) / 2) * 2.5
        rows = sorted(series[key])
        temps = [row[0] + shift for row in rows]
        axes.plot(temps, [row[2] for row in rows], color=color, linestyle=STYLES[vdds.index(vdd) % len(STYLES)],
                  marker="o", markersize=3, linewidth=1.2, label=f"{corner}, {vdd:.2f} V")
        axes.vlines(temps, [row[1] for row in rows], [row[3] for row in rows], color=color, linewidth=2.5)

    # limits
    low, high = setup["limits"]["spec"]
    axes.axhline(low, color="0.25", linewidth=1.0, label=f"limits {low:g}, {high:g} mV")
    axes.axhline(high, color="0.25", linewidth=1.0)
    low, high = setup["limits"]["stretch"]
    axes.axhline(low, color="0.45", linewidth=1.0, linestyle=":", label=f"stretch {low:g}, {high:g} mV")
    axes.axhline(high, color="0.45", linewidth=1.0, linestyle=":")

    values = [value for signs in found.values() for value in signs]
    spec_low, spec_high = setup["limits"]["spec"]
    axes.set_ylim(min(spec_low - 10, min(values) - 5), max(spec_high + 10, max(values) + 5))
    temps = sorted({point[1] for point in found})
    axes.set_xticks(temps)
    axes.set_xlim(temps[0] - 25, temps[-1] + 25)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("threshold (mV)")
    axes.set_title("Edge threshold, bars span the four signs", fontsize=10)
    axes.grid(True, color="0.9", linewidth=0.6)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0, fontsize=8, frameon=False)
    caption(figure, label, words, gaps)
    save(figure, path, plt)


def plot_settings(plt, found, setup, words, label, gaps, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.70, bottom=0.19, top=0.91)

    # each setting's band, then one bar a corner spanning its signs (and points at 120 mV)
    settings = sorted({setting for _, setting in found} | set(SETTINGS.values()) | {120})
    for index, setting in enumerate(settings):
        axes.fill_between([setting - 8, setting + 8], setting * (1 - SETTING_BAND), setting * (1 + SETTING_BAND),
                          color="0.92", linewidth=0, label="band, +/-25%" if index == 0 else None)
        axes.hlines(setting, setting - 8, setting + 8, color="0.6", linewidth=0.8)
    corners = setup["corners"]
    for index, corner in enumerate(corners):
        color = COLORS.get(corner, f"C{index}")
        shift = (index - (len(corners) - 1) / 2) * 4
        rows = sorted((setting, *band(values)) for (name, setting), values in found.items() if name == corner)
        if not rows:
            continue
        xs = [row[0] + shift for row in rows]
        axes.plot(xs, [row[2] for row in rows], color=color, marker="o", markersize=3, linewidth=0, label=corner)
        axes.vlines(xs, [row[1] for row in rows], [row[3] for row in rows], color=color, linewidth=2.5)

    axes.set_xticks(settings)
    axes.set_xlim(settings[0] - 20, settings[-1] + 20)
    axes.set_ylim(settings[0] * (1 - SETTING_BAND) - 10, settings[-1] * (1 + SETTING_BAND) + 10)
    axes.set_xlabel("programmed difference (mV)")
    axes.set_ylabel("threshold (mV)")
    axes.set_title("Edge threshold by setting, bars span the four signs", fontsize=10)
    axes.grid(True, color="0.9", linewidth=0.6)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0, fontsize=8, frameon=False)
    caption(figure, label, words, gaps, "120 mV: 4 points a corner")
    save(figure, path, plt)


def plot_sigma(plt, values, words, label, gaps, path):
    from matplotlib.ticker import MaxNLocator

    mean, sigma = spread(values)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.70, bottom=0.19, top=0.91)

    first = math.floor(min(values) / BIN_MV) * BIN_MV
    count = max(1, math.ceil((max(values) - first) / BIN_MV + 1e-9))
    edges = [first + index * BIN_MV for index in range(count + 1)]
    axes.axvspan(mean - sigma, mean + sigma, color="tab:blue", alpha=0.12, linewidth=0,
                 label=f"sigma {sigma:.2f} mV")
    axes.hist(values, bins=edges, color="tab:blue", edgecolor="white", label=f"{len(values)} samples")
    axes.axvline(mean, color="k", linewidth=1.2, label=f"mean {mean:.1f} mV")

    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("threshold, sign pp (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Threshold mismatch at {READ_CORNER}, {len(values)} samples", fontsize=10)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0, fontsize=8, frameon=False)
    caption(figure, label, words, gaps)
    save(figure, path, plt)


def plot_reads(plt, reads, timing, words, label, gaps, path):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.70, bottom=0.19, top=0.91, hspace=0.12)
    sides = (("edge", "-", "edge side", f"+{OVERDRIVE_MV} mV"), ("none", "--", "no-edge side", f"-{OVERDRIVE_MV} mV"))

    for side, style, name, level in sides:
        trace = reads[side]
        times = [(t - timing["start"]) * 1e6 for t in trace["time"]]
        for bitline, color in zip(BITLINES, ("tab:blue", "tab:orange")):
            if bitline in trace:
                upper.plot(times, trace[bitline], color=color, linestyle=style, linewidth=1.0,
                           label=f"{bitline}, {name}")
        lower.plot(times, [value * 1e3 for value in trace["out"]], color="tab:green", linestyle=style,
                   linewidth=1.0, label=f"{name}, {level}")
    bitlines = any(bitline in reads["edge"] for bitline in BITLINES)
    if not bitlines:
        upper.text(0.5, 0.5, "BL and BLR not recorded in this run", transform=upper.transAxes,
                   ha="center", va="center", fontsize=8)

    # sequencer events
    for axes in (upper, lower):
        axes.axvline(timing["eq"] * 1e6, color="0.5", linestyle=":", linewidth=1.0,
                     label="EQ released" if axes is lower else None)
        axes.axvline(timing["clock"] * 1e6, color="k", linestyle="--", linewidth=1.0,
                     label="comparator clock" if axes is lower else None)
        axes.grid(True, color="0.9", linewidth=0.6)
        if axes is lower or bitlines:
            axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0, fontsize=7.5, frameon=False)
    end = max(reads[side]["time"][-1] for side in ("edge", "none")) - timing["start"]
    lower.set_xlim(-timing["start"] * 1e6, (max(end, timing["clock"]) + 50e-9) * 1e6)
    upper.set_ylabel("bitline (V)")
    lower.set_ylabel("preamp out (mV)")
    lower.set_xlabel("time after EN (µs)")
    upper.set_title(f"Read at {reads['corner']}, sign pp, {OVERDRIVE_MV} mV about the clocked threshold",
                    fontsize=10)
    caption(figure, label, words, gaps)
    save(figure, path, plt)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one signoff run folder.")
    parser.add_argument("run", type=Path, help="folder of one signoff run, such as build/signoff/sawgrass")
    parser.add_argument("--label", help="run named in every caption, such as 'CI run of commit abc1234'")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--allow-partial", action="store_true",
                        help="draw what a partial run holds, list what it lacks and mark the plots")
    args = parser.parse_args(argv)
    label = args.label or f"run {args.run}"

    try:
        if not args.run.is_dir():
            raise PlotError(f"no run folder {args.run}")
        if not args.out.is_dir():
            raise PlotError(f"no output folder {args.out}")
        setup = read_limits(read_text(LIMITS))

        # every input is read before any plot is drawn
        gaps = {name: Gaps(args.allow_partial) for name in ("values", "threshold", "settings", "sigma", "decision")}
        values = args.run / "spec" / "values.csv"
        rows = []
        if values.is_file():
            rows = read_values(read_text(values), values)
        else:
            gaps["values"].add(f"no {values}")
        thresholds = collect_thresholds(args.run, setup, rows, gaps["threshold"])
        settings = collect_settings(args.run, setup, thresholds, gaps["settings"])
        samples = collect_sigma(args.run, setup, rows, gaps["sigma"])
        timing = read_timing()
        reads = collect_reads(args.run, timing, gaps["decision"])

        folder = args.run / "netlists"
        try:
            caption = netlist_words(path.name for path in folder.iterdir()) if folder.is_dir() else netlist_words([])
        except PlotError as error:
            gaps["values"].add(str(error))
            caption = "netlists not recorded"
        words = {name: caption for name in ("threshold", "settings", "sigma", "decision")}

        missing = [item for name in gaps for item in gaps[name].items]
        for item in missing:
            print(f"missing: {item}", file=sys.stderr)
        plans = [(thresholds, "threshold_corners.png"), (settings, "threshold_settings.png"),
                 (samples, "threshold_sigma.png"), (reads, "read_waveforms.png")]
        if not any(data for data, _ in plans):
            raise PlotError(f"nothing to plot in {args.run}")

        plt = pyplot()
        if thresholds:
            plot_thresholds(plt, thresholds, setup, words["threshold"], label, gaps["threshold"],
                            args.out / "threshold_corners.png")
        if settings:
            plot_settings(plt, settings, setup, words["settings"], label, gaps["settings"],
                          args.out / "threshold_settings.png")
        if samples:
            plot_sigma(plt, samples, words["sigma"], label, gaps["sigma"], args.out / "threshold_sigma.png")
        if reads:
            plot_reads(plt, reads, timing, words["decision"], label, gaps["decision"],
                       args.out / "read_waveforms.png")
        for data, name in plans:
            if not data:
                print(f"not drawn: {name}", file=sys.stderr)
        if missing:
            print(f"partial run: {len(missing)} items missing", file=sys.stderr)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
