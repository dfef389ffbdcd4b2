import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# FINAL LINES

def test_final_count_known_answer():
    assert logic.final_count((CASES / "logic_known.log").read_text(), "failures") == 3


def test_final_count_missing_line_fails():
    with pytest.raises(logic.LogicError):
        logic.final_count((CASES / "logic_missing.log").read_text(), "failures")


def test_final_count_garbled_line_fails():
    with pytest.raises(logic.LogicError):
        logic.final_count((CASES / "logic_garbled.log").read_text(), "failures")


def test_final_count_doubled_line_fails():
    with pytest.raises(logic.LogicError):
        logic.final_count((CASES / "logic_doubled.log").read_text(), "failures")


# WHOLE BENCH

def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_tb; initial begin end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "sources", lambda name: [broken])
    assert logic.main() != 0
    assert " = " not in capsys.readouterr().out


def test_logic_bench_end_to_end(tmp_path):
    done = subprocess.run([sys.executable, "benches/logic.py"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=600)
    assert done.returncode == 0, done.stderr
    assert logic.final_count(done.stdout, "failures") == 0
    assert logic.final_count(done.stdout, "unknowns") == 0
    assert (tmp_path / "logic_tb.log").is_file() and (tmp_path / "reset_tb.log").is_file()
