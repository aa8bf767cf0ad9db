import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["gt_deser.sv", "gt_cdr.sv", "gt_trim.sv", "gt_adapt.sv", "gt_prbs.sv", "gt_seq.sv",
           "gt_regs.sv", "gt_logic.sv"]
OUTPUTS = ["prdata", "pready", "pslverr", "word_clk", "seq_state", "seq_fail", "locked", "prbs_sync",
           "pi_code_i", "pi_code_q", "tap", "level", "trim_d0", "trim_d1", "trim_d2", "trim_d3",
           "trim_e0", "trim_e1", "trim_e2", "trim_e3", "kp", "assist_en", "rdac", "cp_up", "cp_dn", "cal"]

BENCH = """
`timescale 1ps/1ps
module reset_bench;
  logic clk2g = 0, rst_n;
  logic [7:0] d = 0, e = 0, paddr = 0;
  logic psel = 0, penable = 0, pwrite = 0;
  logic [31:0] pwdata = 0;
%(wires)s
  int unknown;

  gt_logic dut (.clk2g, .rst_n, .d, .e, .psel, .penable, .pwrite, .paddr, .pwdata,
%(ports)s);

  always #250 clk2g = ~clk2g;

  task automatic count_unknown(output int total);
    total = 0;
%(checks)s
  endtask

  initial begin
    rst_n = 1'bx;
    #100 rst_n = 0;
    repeat (16) @(negedge clk2g);
    count_unknown(unknown);
    $display("unknown_during_reset = %%0d", unknown);
    rst_n = 1;
    repeat (64) @(negedge clk2g);
    count_unknown(unknown);
    $display("unknown_after_reset = %%0d", unknown);
    $finish;
  end
endmodule
"""


def widths():
    text = (ROOT / "rtl" / "gt_logic.sv").read_text()
    found = {}
    for match in re.finditer(r"output\s+logic\s*(\[(\d+):0\])?\s*(\w+)", text):
        found[match.group(3)] = int(match.group(2)) + 1 if match.group(2) else 1
    return found


def run_reset(tmp_path, top_text=None):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed")
    found = widths()
    assert set(found) == set(OUTPUTS), "gt_logic outputs changed: %s" % sorted(set(found) ^ set(OUTPUTS))
    wires = "\n".join("  logic [%d:0] %s;" % (found[name] - 1, name) for name in OUTPUTS)
    ports = ",\n".join("    .%s" % name for name in OUTPUTS)
    checks = "\n".join("    for (int n = 0; n < %d; n++) total += $isunknown(%s[n]);" % (found[name], name)
                       for name in OUTPUTS)
    (tmp_path / "bench.sv").write_text(BENCH % {"wires": wires, "ports": ports, "checks": checks})
    sources = [str(ROOT / "rtl" / name) for name in SOURCES]
    if top_text is not None:
        (tmp_path / "gt_logic.sv").write_text(top_text)
        sources[-1] = str(tmp_path / "gt_logic.sv")
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv"] + sources, cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    values = dict(re.findall(r"(\w+) = (\d+)", result.stdout))
    assert set(values) == {"unknown_during_reset", "unknown_after_reset"}, result.stdout
    return int(values["unknown_during_reset"]), int(values["unknown_after_reset"])


def test_every_output_known_after_reset(tmp_path):
    assert run_reset(tmp_path) == (0, 0)


def test_an_output_without_reset_is_caught(tmp_path):
    text = (ROOT / "rtl" / "gt_logic.sv").read_text()
    assert "      tap <= '0;\n" in text
    during, after = run_reset(tmp_path, text.replace("      tap <= '0;\n", "", 1))
    assert during == 6


def test_a_floating_output_is_caught(tmp_path):
    text = (ROOT / "rtl" / "gt_logic.sv").read_text()
    assert "assign trim_d0 = trim_d_out[0];" in text
    during, after = run_reset(tmp_path, text.replace("assign trim_d0 = trim_d_out[0];", "assign trim_d0 = 'z;"))
    assert during == 7 and after == 7
