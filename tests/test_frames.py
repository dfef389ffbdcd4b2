import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError  # noqa: E402
import frames  # noqa: E402


def scene_with(row, column, target, upper, left):
    scene = frames.blank(0.0)
    scene[row][column] = target
    scene[row - 1][column] = upper
    scene[row][column - 1] = left
    return scene


# REFERENCE OF THE BUMP RULE

def bit(target, upper, left, temp, margin=frames.MARGIN_MV):
    """The reference bit of one pixel whose T, U and L are given in mV."""
    return frames.reference_bits(scene_with(5, 5, target / 1e3, upper / 1e3, left / 1e3), temp, margin)[(5, 5)]


# |T-U| and |T-L| in mV, and the bit at -40, 27 and 85 C; the contour's asymptote is at 97.9, 89.1
# and 79.2 mV, and None is a pixel within the margin of it
@pytest.mark.parametrize("a, b, expected", [
    (140, 140, (True, True, True)),
    (100, 100, (False, False, False)),
    (300, 110, (True, True, True)),
    (300, 100, (None, True, True)),
    (300, 89, (False, None, True)),
    (300, 70, (False, False, False)),
    (200, 82, (False, False, None)),
])
def test_reference_known_answers_at_three_temperatures(a, b, expected):
    for temp, want in zip((-40, 27, 85), expected):
        assert bit(300, 300 - a, 300 - b, temp) is want
        # the two axes are alike
        assert bit(300, 300 - b, 300 - a, temp) is want


def test_pixel_inside_the_margin_is_unjudged():
    # 2 mV from the contour at -40 C, 10.6 mV at 27 C
    assert bit(300, 0, 200, -40) is None
    assert bit(300, 0, 200, -40, margin=0.0) is True
    assert bit(300, 0, 200, 27) is True
    assert bit(300, 0, 200, 27, margin=12.0) is None


def test_either_sign_of_each_difference_counts():
    # T darker than both neighbours, and T between them
    assert bit(0, 200, 200, 27) is True
    assert bit(150, 0, 280, 27) is True


def test_one_axis_step_is_no_edge():
    assert bit(200, 0, 200, 27) is False
    assert bit(200, 200, 0, 27) is False


def test_reference_is_in_volts_at_the_threshold():
    assert bit(125, 0, 0, 27, margin=0.0) is True
    assert bit(115, 0, 0, 27, margin=0.0) is False
    assert bit(125, 0, 0, 27) is None
    assert frames.reference_bits(scene_with(5, 5, 0.24, 0.0, 0.0), 27)[(5, 5)] is True


def test_left_edge_column_and_row_zero():
    scene = frames.blank(0.0)
    scene[3][0] = 0.25
    bits = frames.reference_bits(scene, 27)
    assert bits[(3, 0)] is False
    assert (0, 4) not in bits and len(bits) == 15 * 16


def test_reference_rejects_a_wrong_size():
    with pytest.raises(MeasureError):
        frames.reference_bits([[0.0] * 16] * 15, 27)


def test_corner_temperature():
    assert frames.corner_temperature({"SIGNOFF_TEMP": "-40"}) == -40.0
    with pytest.raises(MeasureError):
        frames.corner_temperature({})
    with pytest.raises(MeasureError):
        frames.corner_temperature({"SIGNOFF_TEMP": "cold"})


def test_scenes_are_seeded_and_inside_the_range():
    first, second = frames.scenes(), frames.scenes()
    assert first == second
    assert frames.scenes(seed=1) != first
    for _, scene in first:
        assert all(0.0 <= value <= 0.3 for row in scene for value in row)


# TESTBENCH OUTPUT

def bench_output(frame_bits):
    lines = []
    for frame, columns in enumerate(frame_bits):
        for column, word in enumerate(columns):
            lines.append(f"frame {frame} column {column} bits {word}")
    lines.append(f"frames done {len(frame_bits)}")
    return "\n".join(lines)


def test_parse_bits_row_order():
    # bits are printed from row 15 down to row 1
    words = ["0" * 14 + "1"] + ["1" + "0" * 14] + ["0" * 15] * 14
    bits = frames.parse_bits(bench_output([words]), 1)[0]
    assert bits[(1, 0)] is True and bits[(15, 0)] is False
    assert bits[(15, 1)] is True and bits[(1, 1)] is False
    assert sum(bits.values()) == 2


@pytest.mark.parametrize("change", ["drop", "double", "unknown", "short", "count", "error", "narrow"])
def test_parse_bits_rejects_missing_or_garbled(change):
    text = bench_output([["0" * 15] * 16])
    if change == "drop":
        text = text.replace("frame 0 column 7 bits " + "0" * 15 + "\n", "")
    elif change == "double":
        text = "frame 0 column 3 bits " + "0" * 15 + "\n" + text
    elif change == "unknown":
        text = text.replace("frame 0 column 2 bits " + "0" * 15, "frame 0 column 2 bits " + "0" * 14 + "x")
    elif change == "short":
        text = text.replace("frames done 1", "")
    elif change == "count":
        text = text.replace("frames done 1", "frames done 2")
    elif change == "narrow":
        text = text.replace("frame 0 column 9 bits " + "0" * 15, "frame 0 column 9 bits " + "0" * 14)
    else:
        text = "error: no scene file scenes.txt\n" + text
    with pytest.raises(MeasureError):
        frames.parse_bits(text, 1)


def test_agreement_known_answer_and_mismatch():
    reference = {(1, 0): True, (1, 1): False, (2, 0): False, (2, 1): True}
    model = {(1, 0): True, (1, 1): True, (2, 0): False, (2, 1): True}
    percent, misses = frames.agreement(model, reference)
    assert percent == pytest.approx(75.0)
    assert misses == [(1, 1)]
    assert frames.agreement(reference, model)[0] == pytest.approx(75.0)
    with pytest.raises(MeasureError):
        frames.agreement({(1, 0): True}, reference)


def test_agreement_leaves_out_unjudged_pixels():
    reference = {(1, 0): True, (1, 1): None, (2, 0): None, (2, 1): True}
    model = {(1, 0): True, (1, 1): True, (2, 0): False, (2, 1): False}
    assert frames.agreement(model, reference) == (pytest.approx(50.0), [(2, 1)])
    with pytest.raises(MeasureError):
        frames.agreement(model, dict.fromkeys(reference))
