"""The slice run at its own tolerances and ten times tighter, side by side: prints moved_bits."""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from measure import MeasureError, moved_bits  # noqa: E402
from slice_post import measured_bits  # noqa: E402

OPTION = re.compile(r"(?im)^\.option\s+(.*)$")


def tightened(options, factor):
    """The .option line with reltol, abstol and vntol divided by factor; each must be there."""
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", options))
    for key in ("reltol", "abstol", "vntol"):
        if key not in values:
            raise MeasureError(f"the slice deck sets no {key}")
    words = []
    for key, value in values.items():
        if key in ("reltol", "abstol", "vntol"):
            value = f"{float(value) / factor:g}"
        words.append(f"{key}={value}")
    return " ".join(words)


def deck(text, header, netlist, options, local):
    """The slice deck for a command run: kit header and cells first, includes made absolute.

    local maps an include's name to a copy in the run folder.
    """
    lines = text.split("\n")
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match:
            line = f'.include "{local.get(match[1], (HERE / match[1]).resolve())}"'
        elif OPTION.match(line):
            line = f".option {options}"
        body.append(line)
    return "\n".join(body)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = (HERE / "slice.sp").read_text()
    match = OPTION.search(text)
    if not match:
        raise MeasureError("the slice deck has no .option line")

    # ngspice lowers the case of sim_args, so the compiled logic is linked into the run folder
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(HERE.parent / "build/rtl/sequencer.vvp")
    hookup = folder / "sequencer_io.inc"
    hookup.write_text(re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["./sequencer.vvp"]', (HERE / "sequencer_io.inc").read_text()))

    runs = {}
    for name, factor in (("bench", 1), ("tight", 10)):
        path = folder / f"slice_{name}.sp"
        path.write_text(deck(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             tightened(match[1], factor), {"sequencer_io.inc": hookup}))
        with open(folder / f"slice_{name}.log", "w") as log:
            runs[name] = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    levels = {}
    for name, process in runs.items():
        code = process.wait(timeout=3600)
        log = (folder / f"slice_{name}.log").read_text()
        bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
        if code or bad:
            print(f"ngspice failed in slice_{name}: {bad[:2]}", file=sys.stderr)
            return 1
        levels[name] = measured_bits(log, list(range(1, 16)))
    print(f"moved_bits = {moved_bits(levels['bench'], levels['tight'], vdd)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"moved_bits not measured: {error}")
