"""Logic bench and reset test of the sequencer in Icarus: prints failures and unknowns."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RUN_SECONDS = 300

BENCHES = {"logic_tb": "failures", "reset_tb": "unknowns"}


def sources(name):
    """Sources of a testbench in compile order; the column package comes first, as the model imports it."""
    if name == "reset_tb":
        return [ROOT / "rtl/sequencer.sv", ROOT / "benches/reset_tb.sv"]
    model = sorted(path for path in MODEL.glob("*.sv") if path.name != "column_params.sv")
    return [MODEL / "column_params.sv", *model, ROOT / "rtl/sequencer.sv", ROOT / "benches/logic_tb.sv"]


class LogicError(Exception):
    pass


def final_count(text, name):
    """N of the one final line `name = N` of a testbench log.

    Every line that starts with the name counts as a final line, so a garbled or second one raises
    LogicError, as does a log without one.
    """
    lines = [line for line in text.splitlines() if re.match(rf"(?i)\s*{re.escape(name)}\b", line)]
    if not lines:
        raise LogicError(f"no final '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} final '{name}' lines")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled final line: {lines[0]!r}")
    return int(match[1])


def run(folder, name):
    """Compile and run one testbench in folder; returns its log and the seconds it took."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compile_log = folder / f"{name}.compile.log"
    image.unlink(missing_ok=True)
    start = time.monotonic()

    command = ["iverilog", "-g2012", "-s", name, "-o", str(image), *map(str, sources(name))]
    try:
        with open(compile_log, "w") as out:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"iverilog could not compile {name}: {error}") from error
    if done.returncode or not image.is_file():
        raise LogicError(f"iverilog failed on {name} (exit {done.returncode}), see {compile_log}")

    try:
        with open(log, "w") as out:
            done = subprocess.run(["vvp", "-n", str(image)], stdout=out, stderr=subprocess.STDOUT, cwd=folder,
                                  timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"vvp could not run {name}: {error}") from error
    if done.returncode:
        raise LogicError(f"vvp failed on {name} (exit {done.returncode}), see {log}")
    return log.read_text(errors="replace"), time.monotonic() - start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Both counts or neither, so that a bench that did not run never reads as clean.
    counts = {}
    seconds = {}
    try:
        for name, figure in BENCHES.items():
            text, seconds[name] = run(folder, name)
            try:
                counts[figure] = final_count(text, figure)
            except LogicError as error:
                raise LogicError(f"{name}: {error}") from error
    except LogicError as error:
        print(f"logic bench not measured: {error}", file=sys.stderr)
        return 1

    for figure, count in counts.items():
        print(f"{figure} = {count}")
    print("note: " + ", ".join(f"{name} took {value:.1f} s" for name, value in seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
