# Conversion of md_phase's gate-level netlist to SPICE

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import phase_spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "phase_tiny.v"


@pytest.fixture
def kit_cells():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    path = Path(os.environ["PDK_ROOT"]) / phase_spice.KIT_CELLS
    assert path.is_file(), f"{path} is missing"
    return path


def subcircuit(text):
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return lines[start].split(), lines[start + 1:end], lines[end]


def test_tiny_case(tmp_path, kit_cells):
    out = tmp_path / "tiny.spice"
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "phase_spice.py"), str(CASE), str(out),
                           "--cells", str(kit_cells)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "3 cells" in done.stderr
    header, calls, end = subcircuit(out.read_text())
    assert header == [".subckt", "tiny", "vddd", "vss", "clk", "rst_n", "d0", "d1", "q0", "q1"]
    assert sorted(calls) == sorted([
        "x_1_ _0_ d0 d1 vddd vss sg13g2_nand2_1",
        "x_2_ q0 clk _0_ rst_n vddd vss sg13g2_dfrbpq_1",
        "x_3_ q1 vddd vss sg13g2_tiehi",
    ])
    assert end == ".ends tiny"


def test_include_line(tmp_path, kit_cells):
    text, count = phase_spice.convert(CASE.read_text(), kit_cells.read_text(), include=kit_cells)
    assert count == 3
    assert f".include {kit_cells}" in text.splitlines()


def test_pin_order_follows_cell_netlist():
    cells = ".subckt sg13g2_nand2_1 B VSS Y VDD A\n.ends\n"
    verilog = "module m(a, b, y); input a; input b; output y; sg13g2_nand2_1 u (.A(a), .B(b), .Y(y)); endmodule"
    _, calls, _ = subcircuit(phase_spice.convert(verilog, cells)[0])
    assert calls == ["xu b vss y vddd a sg13g2_nand2_1"]


@pytest.mark.parametrize("body, message", [
    ("sg13g2_nand2_1 u (.A(a), .Y(y));", "input B of u"),
    ("sg13g2_nand2_9 u (.A(a), .B(a), .Y(y));", "which the cell netlist lacks"),
    ("sg13g2_nand2_1 u (.A(a), .B(1'h0), .Y(y));", "tie cells"),
    ("sg13g2_nand2_1 u (.A(a), .B(a), .C(a), .Y(y));", "does not have: C"),
    ("assign y = ~a;", "plain net assignments"),
    ("wire [1:0] n; wire n1; sg13g2_nand2_1 u (.A(n[1]), .B(a), .Y(n1)); sg13g2_nand2_1 v (.A(n1), .B(a), .Y(y));",
     "both become n1"),
    ("wire vss; sg13g2_nand2_1 u (.A(vss), .B(a), .Y(y));", "both become vss"),
])
def test_malformed_netlist_raises(body, message):
    cells = ".subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n"
    verilog = f"module m(a, y); input a; output y; {body} endmodule"
    with pytest.raises(phase_spice.ConversionError, match=message):
        phase_spice.convert(verilog, cells)
