import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rtl" / "synth.py"

LATCH = """
module top (input logic enable, input logic value, output logic held);
  always_latch if (enable) held = value;
endmodule
"""

TWO_DRIVERS = """
module top (input logic a, input logic b, output logic y);
  assign y = a;
  assign y = b;
endmodule
"""

UNKNOWN = """
module top (input logic a, output logic y);
  missing_cell inner (.a, .y);
endmodule
"""

CLEAN = """
module top (input logic clk, input logic rst_n, input logic a, output logic y);
  always_ff @(posedge clk or negedge rst_n) if (!rst_n) y <= 1'b0; else y <= a;
endmodule
"""


def run(tmp_path, text=None):
    arguments = [sys.executable, str(SCRIPT), "--work", str(tmp_path / "work")]
    if text is not None:
        source = tmp_path / "top.sv"
        source.write_text(text)
        arguments += ["--top", "top", str(source)]
    return subprocess.run(arguments, capture_output=True, text=True)


def test_logic_synthesises_clean(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "synth_problems = 0" in result.stdout
    cells = int(result.stdout.split("synth_cells = ")[1].split()[0])
    assert cells > 1000


def test_small_clean_design_passes(tmp_path):
    result = run(tmp_path, CLEAN)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("text", [LATCH, TWO_DRIVERS, UNKNOWN], ids=["latch", "two_drivers", "unknown"])
def test_bad_designs_fail(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0, result.stdout


def test_missing_source_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--top", "top", str(tmp_path / "none.sv")],
                            capture_output=True, text=True)
    assert result.returncode != 0
