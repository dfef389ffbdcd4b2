"""Tolerance of the whole slice: the slice deck at its own .option line and with reltol, abstol and vntol
ten times tighter, two ngspice runs side by side at the deck's own step limit, and the edge bits that moved."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from column import failures  # noqa: E402
from measure import MeasureError, bit_errors, moved_bits  # noqa: E402
from pattern import EXPECTED  # noqa: E402
from slice_post import measured_bits  # noqa: E402

DECK = HERE / "slice.sp"
OPTION = re.compile(r"(?im)^\.option\s+(.*)$")
TRAN = re.compile(r"(?im)^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
INCLUDE = re.compile(r"(?i)^\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$")
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')
TOLERANCES = ("reltol", "abstol", "vntol")
FACTOR = 10
ROWS = list(range(1, len(EXPECTED)))

# Both runs keep the slice deck's own .tran line. An earlier draft ran both at 25 ns after its tight
# run stopped on a time reversal in d_cosim at 50 ns; on the landed circuit the tight run at 50 ns
# completes and reads the slice bench's 15 bits.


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


def tran_line(text):
    """The one .tran line of the slice deck, with its step limit."""
    lines = TRAN.findall(text)
    if len(lines) != 1:
        raise MeasureError(f"the slice deck has {len(lines)} .tran lines with a step limit")
    return ".tran " + " ".join(lines[0])


# DECKS

def resolved(text, folder):
    """An include's text with $ROOT resolved, and each file that d_cosim loads linked into folder.

    ngspice lowers the case of a path in sim_args, so the logic is loaded through a link in the
    run folder rather than by its whole path.
    """
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)

    def link(match):
        target = Path(match[2])
        if not target.is_absolute() or not target.is_file():
            raise MeasureError(f"d_cosim has no {target}; build it with make rtl")
        place = Path(folder) / target.name
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{target.name}{match[3]}"

    return SIM_ARGS.sub(link, text)


def kit_cells():
    """The kit's standard-cell netlist, which the sequencer's buffers in the slice deck need.

    The bench's netlist holds the project's cells only; sign-off adds this one to a deck of its own.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasureError(f"the kit has no {path}")
    return path


def slice_deck(text, folder, header, netlist, options, base=HERE, cells=None):
    """The slice deck on the corner's header and netlist, its includes read in, at these options.

    Includes are found from base, the deck's own folder; cells is the kit's standard-cell netlist.
    """
    lines = text.splitlines()
    deck = [lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{cells or kit_cells()}"']
    for line in lines[1:]:
        include = INCLUDE.match(line)
        if include:
            path = base / include[1]
            if not path.is_file():
                raise MeasureError(f"the slice deck includes {include[1]}, which is not there")
            deck.append(resolved(path.read_text(), folder))
        elif OPTION.match(line):
            deck.append(f".option {options}")
        else:
            deck.append(line)
    if any("$ROOT" in line for line in deck):
        raise MeasureError("the slice deck still holds $ROOT")
    return "\n".join(deck) + "\n"


def simulate(folder, name, deck):
    """One ngspice run of a deck in folder; returns its log, or None when the run failed."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = failures(log)
    if done.returncode or bad:
        print(f"ngspice failed in {name}: {bad[:2] or done.returncode}", file=sys.stderr)
        return None
    return log


# BITS

def compare(logs, vdd):
    """Moved bits between the bench and the tight run, and wrong bits of each against the pattern."""
    levels = {name: measured_bits(log, ROWS) for name, log in logs.items()}
    return {
        "moved_bits": moved_bits(levels["bench"], levels["tight"], vdd),
        "wrong_bits": bit_errors(EXPECTED[1:], levels["bench"], vdd),
        "wrong_bits_tight": bit_errors(EXPECTED[1:], levels["tight"], vdd),
    }


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        text = DECK.read_text()
        options = slice_options(text)
        runs = {"bench": options, "tight": tightened(options, FACTOR)}
        tran = tran_line(text)
        decks = {name: slice_deck(text, folder, header, netlist, runs[name], DECK.parent) for name in runs}
    except (MeasureError, OSError) as error:
        print(f"moved_bits not measured: {error}")
        return 1

    # both tolerances side by side, each its own ngspice process
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(lambda name: simulate(folder, f"tol_{name}", decks[name]), decks)))
    if None in logs.values():
        print("moved_bits not measured: a slice run failed")
        return 1

    try:
        figures = compare(logs, vdd)
    except MeasureError as error:
        print(f"moved_bits not measured: {error}")
        return 0
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"note: whole slice with '.option {runs['bench']}' against '.option {runs['tight']}', both at '{tran}'")
    return 0


if __name__ == "__main__":
    sys.exit(main())
