"""Edge bits of the slice run against the step pattern: prints bit_errors."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, bit_errors  # noqa: E402
from pattern import EXPECTED  # noqa: E402


def measured_bits(text, rows):
    """The bitN measures of an ngspice log, for N in rows; every one must be there once."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*bit(\d+)\s*=\s*(\S+)", text):
        row = int(name)
        if row in found:
            raise MeasureError(f"bit{row} appears twice")
        try:
            found[row] = float(value)
        except ValueError:
            raise MeasureError(f"bit{row} = {value} is not a number") from None
    missing = [row for row in rows if row not in found]
    if missing:
        raise MeasureError(f"no measure of bits {missing}")
    return [found[row] for row in rows]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = list(range(1, len(EXPECTED)))
    try:
        levels = measured_bits((folder / "run.log").read_text(), rows)
        wrong = [row for row, want, level in zip(rows, EXPECTED[1:], levels) if bit_errors([want], [level], vdd)]
        print(f"bit_errors = {bit_errors(EXPECTED[1:], levels, vdd)}")
        print("wrong rows: " + (" ".join(map(str, wrong)) if wrong else "none"))
    except (MeasureError, OSError) as error:
        print(f"bit_errors not measured: {error}")


if __name__ == "__main__":
    main()
