"""Model frames of steps, ramps and seeded noise against the bump rule's own contour.

The model takes its parameters from block simulations at the bench's corner, as the model bench
does, and reads each 16 x 16 frame through 16 columns and their sequencers in Icarus. The reference
is the decision contour of pattern.is_edge at the corner's temperature.
"""

import os
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
from pattern import contour_distance, is_edge  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE = 16
SEED = 20261222

# The model's threshold lies within 3.5 mV of the transistors' at every corner (model bench, err_mv
# with half its 0.5 mV bracket), and a shift of the threshold moves the contour by up to 1.24 times as
# much, at its asymptotes at 85 C. Pixels closer to the contour than MARGIN_MV, with both differences
# moved at once, are not judged.
MARGIN_MV = 5.0


# SCENES
# Sense-node drops below the reset level at the comparator clock, in volts, indexed [row][column].

def blank(level=0.0):
    return [[level] * SIZE for _ in range(SIZE)]


def steps():
    """A bright square on a dark field, and a checkerboard of 4 x 4 tiles at two grey levels."""
    square = blank(0.02)
    for row in range(4, 11):
        for column in range(5, 12):
            square[row][column] = 0.22
    tiles = [[0.25 if (row // 4 + column // 4) % 2 else 0.03 for column in range(SIZE)] for row in range(SIZE)]
    return [("square", square), ("tiles", tiles)]


def ramps():
    """A gentle horizontal ramp, a gentle diagonal one and a steep diagonal staircase."""
    horizontal = [[0.015 * column for column in range(SIZE)] for _ in range(SIZE)]
    diagonal = [[0.008 * (row + column) for column in range(SIZE)] for row in range(SIZE)]
    staircase = [[0.17 * ((row + column) % 2) + 0.008 * row for column in range(SIZE)] for row in range(SIZE)]
    return [("ramp_horizontal", horizontal), ("ramp_diagonal", diagonal), ("staircase", staircase)]


def noise(seed=SEED):
    """Seeded Gaussian noise of two widths on a mid-grey field, clipped to the sense-node range."""
    generator = random.Random(seed)
    frames = []
    for name, sigma in (("noise_40mv", 0.040), ("noise_100mv", 0.100)):
        frames.append((name, [[min(0.28, max(0.0, generator.gauss(0.14, sigma))) for _ in range(SIZE)]
                              for _ in range(SIZE)]))
    return frames


def scenes(seed=SEED):
    return steps() + ramps() + noise(seed)


# REFERENCE

def differences(scene, row, column):
    """|T-U| and |T-L| of one pixel in mV; column 0 has L tied to T."""
    target = scene[row][column]
    left = scene[row][column - 1] if column else target
    return abs(target - scene[row - 1][column]) * 1e3, abs(target - left) * 1e3


def reference_bits(scene, temp, margin=MARGIN_MV):
    """Edge bits of the bump rule at temp (C), None for a pixel within margin (mV) of the contour.

    Row 0 has no upper neighbour and is not read.
    """
    if len(scene) != SIZE or any(len(row) != SIZE for row in scene):
        raise MeasureError(f"a scene must be {SIZE} x {SIZE}")
    bits = {}
    for row in range(1, SIZE):
        for column in range(SIZE):
            a, b = differences(scene, row, column)
            bits[(row, column)] = is_edge(a, b, temp) if contour_distance(a, b, temp) >= margin else None
    return bits


def parse_bits(text, frames):
    """Edge bits per frame from the testbench's lines 'frame F column C bits B15..B1'."""
    found = {}
    done = None
    for line in text.splitlines():
        if line.startswith("error"):
            raise MeasureError(f"frames testbench: {line}")
        match = re.fullmatch(r"frame (\d+) column (\d+) bits ([01xz]{15})", line.strip())
        if match:
            frame, column, bits = int(match.group(1)), int(match.group(2)), match.group(3)
            if (frame, column) in found:
                raise MeasureError(f"frame {frame} column {column} is printed twice")
            if not set(bits) <= {"0", "1"}:
                raise MeasureError(f"frame {frame} column {column} has unknown bits {bits}")
            found[(frame, column)] = bits
        elif line.startswith("frames done"):
            done = int(line.split()[-1])
    if done != frames:
        raise MeasureError(f"the testbench finished {done} frames of {frames}")
    result = []
    for frame in range(frames):
        bits = {}
        for column in range(SIZE):
            if (frame, column) not in found:
                raise MeasureError(f"frame {frame} column {column} is missing")
            word = found[(frame, column)]
            for row in range(1, SIZE):
                bits[(row, column)] = word[SIZE - 1 - row] == "1"
        result.append(bits)
    return result


def agreement(model, reference):
    """Share of judged pixels on which model and reference agree, in percent, and the misses.

    A reference bit of None is not judged.
    """
    if set(model) != set(reference) or not reference:
        raise MeasureError("model and reference bits cover different pixels")
    judged = [pixel for pixel, bit in reference.items() if bit is not None]
    if not judged:
        raise MeasureError("every pixel lies within the margin of the contour")
    misses = sorted(pixel for pixel in judged if model[pixel] != reference[pixel])
    return 100.0 * (len(judged) - len(misses)) / len(judged), misses


def corner_temperature(environment):
    """The corner's temperature in C, from SIGNOFF_TEMP."""
    try:
        return float(environment["SIGNOFF_TEMP"])
    except KeyError:
        raise MeasureError("SIGNOFF_TEMP is not set") from None
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}, not a temperature") from None


# MODEL RUN

def run_frames(folder, params_file, frames):
    from model import read_cycles, run_model
    path = Path(folder) / "scenes.txt"
    lines = [str(len(frames))]
    for _, scene in frames:
        lines += [" ".join(f"{value:.6f}" for value in row) for row in scene]
    path.write_text("\n".join(lines) + "\n")
    text = run_model(folder, "frames_tb", params_file, [ROOT / "rtl" / "sequencer.sv", ROOT / "benches" / "frames_tb.sv"],
                     {"CompStart": read_cycles()["CompStart"], "Scenes": f'"{path}"'})
    return parse_bits(text, len(frames))


def main():
    from model import characterise, params_text
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        temp = corner_temperature(os.environ)
        params = characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              float(os.environ["SIGNOFF_VDD"]))
        params_file = folder / "column_params.sv"
        params_file.write_text(params_text(params, f"characterised at corner {corner}"))
        frames = scenes()
        model = run_frames(folder, params_file, frames)
        references = [reference_bits(scene, temp) for _, scene in frames]
        results = [agreement(bits, reference) for bits, reference in zip(model, references)]
    except MeasureError as error:
        print(f"agree_pct not measured: {error}")
        return 1
    print(f"note: reference is the bump rule's contour at {temp:g} C; pixels within {MARGIN_MV:g} mV of it "
          "(both differences moved at once) are not judged")
    judged, unjudged, missed = 0, 0, 0
    for (name, scene), bits, reference, (percent, misses) in zip(frames, model, references, results):
        count = sum(bit is not None for bit in reference.values())
        judged += count
        unjudged += len(reference) - count
        missed += len(misses)
        print(f"agree_{name}_pct = {percent:.2f}")
        print(f"note: {name}: {count} pixels judged, {len(reference) - count} not judged, {len(misses)} missed")
        for row, column in misses:
            a, b = differences(scene, row, column)
            print(f"note: miss in {name} at row {row} column {column}: model {'edge' if bits[(row, column)] else 'none'}, "
                  f"|T-U| {a:.1f} mV, |T-L| {b:.1f} mV, {contour_distance(a, b, temp):.1f} mV from the contour")
    print(f"agree_pct = {100.0 * (judged - missed) / judged:.2f}")
    print(f"judged_pixels = {judged}")
    print(f"unjudged_pixels = {unjudged}")
    print(f"missed_pixels = {missed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
