import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["gt_deser.sv", "gt_cdr.sv", "gt_trim.sv", "gt_adapt.sv", "gt_prbs.sv", "gt_seq.sv",
           "gt_regs.sv", "gt_logic.sv"]

BENCH = """
`timescale 1ps/1ps
module regs_bench;
  logic clk2g = 0, rst_n, psel = 0, penable = 0, pwrite = 0;
  logic [7:0] d = 0, e = 0, paddr = 0;
  logic [31:0] pwdata = 0, prdata;
  logic word_clk;
  gt_logic dut (.clk2g, .rst_n, .d, .e, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
                .word_clk, .pready(), .pslverr(), .seq_state(), .seq_fail(), .locked(), .prbs_sync(),
                .pi_code_i(), .pi_code_q(), .tap(), .level(), .trim_d0(), .trim_d1(), .trim_d2(),
                .trim_d3(), .trim_e0(), .trim_e1(), .trim_e2(), .trim_e3(), .kp(), .assist_en(),
                .rdac(), .cp_up(), .cp_dn(), .cal());
  always #250 clk2g = ~clk2g;

  task automatic access(input logic write, input logic [7:0] address, input logic [31:0] data,
                        output logic [31:0] value);
    @(negedge word_clk);
    psel = 1; pwrite = write; paddr = address; pwdata = data; penable = 0;
    @(negedge word_clk);
    penable = 1;
    @(negedge word_clk);
    value = prdata;
    psel = 0; penable = 0; pwrite = 0;
  endtask

  logic [31:0] value;
  initial begin
    rst_n = 0;
    #2000 rst_n = 1;
    repeat (8) @(negedge word_clk);
    for (int address = 0; address <= 'h34; address += 4) begin
      if (address == 'h04) continue;
      access(0, 8'(address), 0, value);
      $display("reset %h %h", address, value);
    end
    for (int address = 0; address <= 'h34; address += 4) begin
      if (address == 'h04) continue;
      access(1, 8'(address), 32'hFFFF_FFFF, value);
      access(0, 8'(address), 0, value);
      $display("ones %h %h", address, value);
    end
    $finish;
  end
endmodule
"""


def table_fields():
    """(address, field, low bit, width, reset) of every rw field in the register table."""
    fields = []
    address = None
    text = (ROOT / "README.md").read_text()
    section = text[text.index("\n## Registers\n"):]
    section = section[:section.index("\n## ", 1)]
    for line in section.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 6 or cells[0] == "Address" or cells[0].startswith("---"):
            continue
        if cells[0]:
            address = int(cells[0].split()[0], 16)
        if cells[4] != "rw":
            continue
        for part in cells[2].split(","):
            high, _, low = part.strip().partition(":")
            low = low or high
            fields.append((address, cells[1], int(low), int(high) - int(low) + 1, int(cells[3], 0)))
    return fields


def run_bench(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed")
    (tmp_path / "bench.sv").write_text(BENCH)
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv"]
                   + [str(ROOT / "rtl" / name) for name in SOURCES], cwd=tmp_path, check=True)
    text = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True,
                          text=True).stdout
    reset = {int(a, 16): int(v, 16) for a, v in re.findall(r"reset (\w+) (\w+)", text)}
    ones = {int(a, 16): int(v, 16) for a, v in re.findall(r"ones (\w+) (\w+)", text)}
    assert len(reset) == 13 and len(ones) == 13, text
    return reset, ones


def test_table_is_read_whole():
    fields = table_fields()
    names = {name for _, name, _, _, _ in fields}
    assert {"prop_gain", "pd_up_weight", "cp_dn", "kp", "window_log2", "limit"} <= names
    assert len(fields) >= 40


def test_reset_values_and_writable_bits_match_the_table(tmp_path):
    reset, ones = run_bench(tmp_path)
    expected_reset = {address: 0 for address in reset}
    expected_ones = {address: 0 for address in reset}
    for address, name, low, width, value in table_fields():
        expected_reset[address] |= value << low
        expected_ones[address] |= ((1 << width) - 1) << low
    assert reset == expected_reset
    assert ones == expected_ones
