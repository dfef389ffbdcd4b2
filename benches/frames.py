"""Model frames of steps, ramps and seeded noise against a Python reference of the bump rule.

The model takes its parameters from block simulations at the bench's corner, as the model bench
does, and reads each 16 x 16 frame through 16 columns and their sequencers in Icarus.
"""

import os
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE = 16
THRESHOLD = 0.120                # the specification's threshold, at the sense nodes
SEED = 20261222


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

def reference_bits(scene, threshold=THRESHOLD):
    """Edge bits of the bump rule: both |T-U| and |T-L| beyond the threshold.

    Row 0 has no upper neighbour and is not judged; column 0 has L tied to T, so it is never an edge.
    """
    if len(scene) != SIZE or any(len(row) != SIZE for row in scene):
        raise MeasureError(f"a scene must be {SIZE} x {SIZE}")
    bits = {}
    for row in range(1, SIZE):
        for column in range(SIZE):
            target = scene[row][column]
            upper = scene[row - 1][column]
            left = scene[row][column - 1] if column else target
            bits[(row, column)] = abs(target - upper) > threshold and abs(target - left) > threshold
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
    """Share of judged pixels on which model and reference agree, in percent, and the misses."""
    if set(model) != set(reference) or not reference:
        raise MeasureError("model and reference bits cover different pixels")
    misses = sorted(pixel for pixel in reference if model[pixel] != reference[pixel])
    return 100.0 * (len(reference) - len(misses)) / len(reference), misses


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
        params = characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              float(os.environ["SIGNOFF_VDD"]))
        params_file = folder / "column_params.sv"
        params_file.write_text(params_text(params, f"characterised at corner {corner}"))
        frames = scenes()
        model = run_frames(folder, params_file, frames)
    except MeasureError as error:
        print(f"agree_pct not measured: {error}")
        return 1
    judged, missed = 0, 0
    for (name, scene), bits in zip(frames, model):
        percent, misses = agreement(bits, reference_bits(scene))
        judged += len(bits)
        missed += len(misses)
        print(f"agree_{name}_pct = {percent:.2f}")
        for row, column in misses:
            scene_row = scene[row]
            left = scene_row[column - 1] if column else scene_row[column]
            print(f"note: miss in {name} at row {row} column {column}: model {'edge' if bits[(row, column)] else 'none'}, "
                  f"T-U {(scene_row[column] - scene[row - 1][column]) * 1e3:.0f} mV, "
                  f"T-L {(scene_row[column] - left) * 1e3:.0f} mV")
    print(f"agree_pct = {100.0 * (judged - missed) / judged:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
