import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import slice_tol  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLICE_OPTIONS = "reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2"


def logs(bench, tight):
    return {"bench": (CASES / bench).read_text(), "tight": (CASES / tight).read_text()}


# OPTIONS AND STEP LIMIT

def test_tightened_options_known_answer():
    tight = slice_tol.tightened(SLICE_OPTIONS, 10)
    assert tight == "reltol=0.0001 abstol=1e-13 vntol=1e-07 method=gear maxord=2"


def test_tightened_options_missing_twice_or_garbled_fail():
    with pytest.raises(MeasureError):
        slice_tol.tightened("reltol=1e-3 abstol=1e-12 method=gear", 10)
    with pytest.raises(MeasureError):
        slice_tol.tightened(SLICE_OPTIONS + " reltol=1e-4", 10)
    with pytest.raises(MeasureError):
        slice_tol.tightened("reltol=1e-3 abstol=small vntol=1e-6", 10)


def test_slice_options_takes_the_one_option_line():
    assert slice_tol.slice_options(f"title\n.option {SLICE_OPTIONS}\n.end\n") == SLICE_OPTIONS
    with pytest.raises(MeasureError):
        slice_tol.slice_options("title\n.end\n")
    with pytest.raises(MeasureError):
        slice_tol.slice_options(f"title\n.option {SLICE_OPTIONS}\n.option klu\n")


def test_tran_line_known_answer():
    assert slice_tol.tran_line("title\n.tran 5n 320.2u 0 50n\n.end\n") == ".tran 5n 320.2u 0 50n"


def test_tran_line_without_step_limit_or_twice_fails():
    with pytest.raises(MeasureError):
        slice_tol.tran_line("title\n.tran 5n 320.2u\n.end\n")
    with pytest.raises(MeasureError):
        slice_tol.tran_line("title\n.tran 5n 1u 0 50n\n.tran 5n 2u 0 50n\n")
    with pytest.raises(MeasureError):
        slice_tol.tran_line("title\n.end\n")


def test_slice_deck_has_what_the_bench_changes():
    text = slice_tol.DECK.read_text()
    slice_tol.tightened(slice_tol.slice_options(text), slice_tol.FACTOR)
    slice_tol.tran_line(text)


# DECKS

def test_deck_reads_its_includes_on_the_header_and_netlist(tmp_path):
    text = (CASES / "tol_deck.sp").read_text()
    deck = slice_tol.slice_deck(text, tmp_path, "/h/header.spice", "/n/cells.spice", "reltol=1e-4", CASES,
                                "/k/std.spice")
    lines = deck.splitlines()
    assert lines[:4] == ["tolerance bench deck (test input)", '.include "/h/header.spice"', '.include "/n/cells.spice"',
                         '.include "/k/std.spice"']
    assert lines.count(".option reltol=1e-4") == 1 and not any("reltol=1e-3" in line for line in lines)
    assert lines.count(".tran 5n 1u 0 50n") == 1
    assert "R1 a 0 1k" in lines and not any(line.startswith(".include tol_deck") for line in lines)
    assert 'sim_args=["./tol_deck.inc"]' in deck and "$ROOT" not in deck
    assert (tmp_path / "tol_deck.inc").resolve() == CASES / "tol_deck.inc"


def test_deck_with_a_missing_include_or_logic_fails(tmp_path):
    text = (CASES / "tol_deck.sp").read_text()
    with pytest.raises(MeasureError):
        slice_tol.slice_deck(text.replace("tol_deck.inc", "tol_none.inc"), tmp_path, "h", "n", "", CASES, "k")
    include = (CASES / "tol_deck.inc").read_text().replace("tol_deck.inc", "tol_none.vvp")
    (tmp_path / "tol_deck.inc").write_text(include)
    with pytest.raises(MeasureError):
        slice_tol.slice_deck(text, tmp_path, "h", "n", "", tmp_path, "k")


def test_kit_cells_without_a_kit_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError):
        slice_tol.kit_cells()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError):
        slice_tol.kit_cells()
    cells = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    assert slice_tol.kit_cells() == cells


# BITS

def test_compare_known_answer():
    # the tight run reads no edge at row 9 and leaves row 3 undecided
    figures = slice_tol.compare(logs("tol_bench.log", "tol_tight.log"), 1.2)
    assert figures == {"moved_bits": 2, "wrong_bits": 0, "wrong_bits_tight": 2}


def test_compare_in_both_orders():
    figures = slice_tol.compare(logs("tol_tight.log", "tol_bench.log"), 1.2)
    assert figures == {"moved_bits": 2, "wrong_bits": 2, "wrong_bits_tight": 0}
    # an undecided bit counts as moved even where both runs leave it undecided
    figures = slice_tol.compare(logs("tol_tight.log", "tol_tight.log"), 1.2)
    assert figures == {"moved_bits": 1, "wrong_bits": 2, "wrong_bits_tight": 2}


def test_compare_of_equal_runs_moves_nothing():
    assert slice_tol.compare(logs("tol_bench.log", "tol_bench.log"), 1.2)["moved_bits"] == 0


def test_compare_missing_or_garbled_bit_fails():
    for bad in ("tol_missing.log", "tol_garbled.log"):
        with pytest.raises(MeasureError):
            slice_tol.compare(logs("tol_bench.log", bad), 1.2)
        with pytest.raises(MeasureError):
            slice_tol.compare(logs(bad, "tol_bench.log"), 1.2)


# BENCH

def run_main(monkeypatch, tmp_path, tight):
    monkeypatch.setattr(slice_tol, "DECK", CASES / "tol_deck.sp")
    monkeypatch.setattr(slice_tol, "simulate", lambda folder, name, deck: tight if name == "tol_tight" else
                        (CASES / "tol_bench.log").read_text())
    for name, value in (("DIR", tmp_path), ("HEADER", "h"), ("NETLIST", "n"), ("VDD", "1.2")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return slice_tol.main()


def test_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, (CASES / "tol_tight.log").read_text()) == 0
    out = capsys.readouterr().out
    assert "moved_bits = 2\n" in out and "wrong_bits = 0\n" in out and "wrong_bits_tight = 2\n" in out
    assert "reltol=0.0001" in out and "0 50n'" in out


def test_bench_with_a_garbled_or_failed_run_prints_no_figure(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, (CASES / "tol_garbled.log").read_text()) == 0
    assert not re.search(r"(?m)^\w+ = ", capsys.readouterr().out)
    assert run_main(monkeypatch, tmp_path, None) == 1
    assert not re.search(r"(?m)^\w+ = ", capsys.readouterr().out)
