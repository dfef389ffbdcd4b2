import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import array_column  # noqa: E402
from measure import MeasureError  # noqa: E402

BLOCKS = """* two small blocks
.subckt inner A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p
C_wire A VSS 8f
.ends inner

.subckt outer IN OUT VSS
XI IN OUT VSS inner
XC OUT VSS cap_cmim w=8u l=8u
.ends outer
"""


def test_subcircuits_join_continuations():
    found = array_column.subcircuits(BLOCKS)
    assert found["inner"][0] == ["A", "B", "VSS"]
    assert found["inner"][1][0].endswith("ng=1 as=1.36p ad=1.36p")


def test_lumped_known_answer():
    text = array_column.lumped(array_column.subcircuits(BLOCKS), "outer", 3)
    lines = text.splitlines()
    # the nested block comes first, renamed, with its kit device multiplied and its wire scaled
    assert lines[0] == ".subckt inner_x3 A B VSS"
    assert lines[1].endswith(" m=3") and lines[1].startswith("XM1 A B VSS VSS sg13_lv_nmos")
    assert lines[2].split()[:3] == ["C_wire", "A", "VSS"] and float(lines[2].split()[3]) == pytest.approx(24e-15)
    # the block of our own is instanced once, with no multiplier, and the capacitor is repeated
    assert "XI IN OUT VSS inner_x3" in lines
    assert not any("m=" in line for line in lines if line.endswith("inner_x3"))
    assert sum(line.startswith("XCc") for line in lines) == 3


def test_lumped_shares_nested_blocks():
    definitions, done = array_column.subcircuits(BLOCKS), {}
    first = array_column.lumped(definitions, "outer", 2, done)
    second = array_column.lumped(definitions, "inner", 2, done)
    assert first.count(".subckt inner_x2") == 1 and second == ""


def test_lumped_refuses_what_it_cannot_scale():
    for body in ("XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u m=2", "R1 A B 1k", "XQ A B VSS mystery"):
        with pytest.raises(MeasureError):
            array_column.lumped(array_column.subcircuits(f".subckt bad A B VSS\n{body}\n.ends bad\n"), "bad", 2)
    with pytest.raises(MeasureError):
        array_column.lumped(array_column.subcircuits(BLOCKS), "missing", 2)


def test_subcircuits_garbled_fail():
    for text in (".subckt open A B\nC1 A B 1f\n", ".ends stray\n", "+ continuation first\n"):
        with pytest.raises(MeasureError):
            array_column.subcircuits(text)


def test_value_known_answer_and_garbled():
    assert array_column.value("8f") == pytest.approx(8e-15)
    assert array_column.value("2.5e-12") == pytest.approx(2.5e-12)
    assert array_column.value("1meg") == pytest.approx(1e6)
    with pytest.raises(MeasureError):
        array_column.value("8ff")


def test_array_netlist_holds_the_further_columns():
    text = array_column.array_netlist()
    assert ".subckt column_array " in text and ".ends column_array" in text
    assert ".subckt pixel_x62 " in text and ".subckt bumpunit_x63 " in text and ".subckt bumpunit_x945 " in text
    assert text.count(".subckt bump_x63 ") == 1
    # every further pixel row on its own row lines and on the shared VBN
    for r in range(16):
        assert f"XFP{r} SNF{r} OUTF{r} RSTN{r} WB{r} VBN VDD VSS pixel_x62" in text


def test_further_columns_reject_an_unknown_pixel_port():
    definitions = array_column.block_definitions()
    ports, body = definitions["pixel"]
    definitions["pixel"] = (ports + ["EXTRA"], body)
    with pytest.raises(MeasureError):
        array_column.further_columns(definitions)


def test_fallback_of_the_operating_point_fails(tmp_path):
    good, bad = tmp_path / "good.log", tmp_path / "bad.log"
    good.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    bad.write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    array_column.fallback(good)
    with pytest.raises(MeasureError):
        array_column.fallback(bad)
    with pytest.raises(MeasureError):
        array_column.fallback(tmp_path / "missing.log")
