import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from gangtrack.prbs import prbs7

ROOT = pathlib.Path(__file__).resolve().parent.parent


def simulate(tmp_path, bench, sources, arguments=()):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    (tmp_path / "bench.sv").write_text(bench)
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv"]
                   + [str(ROOT / "rtl" / name) for name in sources], cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"] + list(arguments), cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    return result.stdout


# deserialiser
DESER = """
`timescale 1ps/1ps
module deser_bench;
  logic clk2g = 0, rst_n, word_clk;
  logic [7:0] d, e;
  logic [31:0] d_word, e_word;
  int beat = 0;
  gt_deser dut (.clk2g, .rst_n, .d, .e, .word_clk, .d_word, .e_word);
  always #250 clk2g = ~clk2g;
  // beat k carries d = k and e = ~k
  always @(negedge clk2g) begin
    d <= 8'(beat);
    e <= ~8'(beat);
    beat <= beat + 1;
  end
  always @(posedge word_clk) $display("word %h %h", d_word, e_word);
  initial begin
    rst_n = 0;
    #1100 rst_n = 1;
    #20000 $finish;
  end
endmodule
"""


def test_deser_keeps_time_order(tmp_path):
    words = re.findall(r"word (\w{8}) (\w{8})", simulate(tmp_path, DESER, ["gt_deser.sv"]))
    words = [(int(a, 16), int(b, 16)) for a, b in words]
    assert len(words) >= 8
    later = [w for w in words if w[0] != 0]
    assert len(later) >= 6
    for d_word, e_word in later:
        beats = [(d_word >> (8 * k)) & 0xFF for k in range(4)]
        # four consecutive beats, the earliest in bits 7:0
        assert beats == [(beats[0] + k) & 0xFF for k in range(4)]
        assert e_word == d_word ^ 0xFFFFFFFF
    firsts = [(w[0] & 0xFF) for w in later]
    assert all(b - a == 4 for a, b in zip(firsts, firsts[1:]))


# PRBS7 generator and checker
PRBS = """
`timescale 1ps/1ps
module prbs_bench;
  logic clk = 0, rst_n;
  logic [31:0] d_word = 0, pattern, errors;
  logic loopback = 1, inject = 0, clear = 0, sync;
  logic follow = 0, flip = 0, slip = 0;
  logic [31:0] previous_pattern = 0;
  int mode;
  gt_prbs dut (.clk, .rst_n, .d_word, .loopback, .inject, .clear, .window_log2(4'd4),
               .tolerance_shift(4'd4), .pattern, .sync, .errors);
  always #1000 clk = ~clk;
  // the generator's stream on d_word, with bit 30 flipped or one bit repeated from then on
  always @(posedge clk) previous_pattern <= pattern;
  always @* if (follow) d_word = (slip ? {pattern[30:0], previous_pattern[31]} : pattern)
                                 ^ (flip ? 32'h4000_0000 : 32'h0);
  initial begin
    void'($value$plusargs("mode=%d", mode));
    rst_n = 0;
    #500 rst_n = 1;
    repeat (100) @(posedge clk);
    #1 $display("pattern %h", pattern);
    $display("before sync=%0d errors=%0d", sync, errors);
    clear = 1;
    @(posedge clk) #1 clear = 0;
    if (mode == 1) begin
      inject = 1;
      @(posedge clk) #1 inject = 0;
    end else if (mode == 2 || mode == 3) begin
      loopback = 0;
      d_word = (mode == 2) ? 32'h0 : 32'hFFFF_FFFF;
    end else if (mode >= 4) begin
      follow = 1;
      loopback = 0;
      repeat (4) @(posedge clk);
      #1 if (mode == 4) flip = 1; else slip = 1;
      @(posedge clk) #1 flip = 0;
      if (mode == 6) begin
        repeat (8) @(posedge clk);
        #1 flip = 1;
        @(posedge clk) #1 flip = 0;
      end
    end
    repeat (64) @(posedge clk);
    #1 $display("after sync=%0d errors=%0d", sync, errors);
    $finish;
  end
endmodule
"""


def prbs_run(tmp_path, mode):
    text = simulate(tmp_path, PRBS, ["gt_prbs.sv"], ["+mode=%d" % mode])
    before = re.search(r"before sync=(\d) errors=(\d+)", text)
    after = re.search(r"after sync=(\d) errors=(\d+)", text)
    pattern = int(re.search(r"pattern (\w{8})", text).group(1), 16)
    return (int(before.group(1)), int(before.group(2))), (int(after.group(1)), int(after.group(2))), pattern


def test_generator_is_prbs7_and_checker_syncs_on_it(tmp_path):
    before, after, pattern = prbs_run(tmp_path, 0)
    bits = [(pattern >> n) & 1 for n in range(32)]
    reference = "".join(map(str, prbs7(4 * 127))) * 2
    assert "".join(map(str, bits)) in reference
    assert before[0] == 1 and after == (1, 0)


def test_one_flipped_bit_counts_once(tmp_path):
    # the self-synchronising prediction alone would also count the two later bits that use it
    _, after, _ = prbs_run(tmp_path, 1)
    assert after == (1, 1)


def test_flipped_bit_near_word_end_counts_once(tmp_path):
    # bit 30's later predictions fall in the next word
    _, after, _ = prbs_run(tmp_path, 4)
    assert after == (1, 1)


def test_slipped_bit_counts_one_word_at_most(tmp_path):
    # a reference that ran on regardless would count about half of every later bit
    _, after, _ = prbs_run(tmp_path, 5)
    assert after[0] == 1
    assert 1 <= after[1] <= 32


def test_flipped_bit_after_a_slip_counts_once(tmp_path):
    (tmp_path / "slip").mkdir()
    (tmp_path / "flip").mkdir()
    _, slipped, _ = prbs_run(tmp_path / "slip", 5)
    _, flipped, _ = prbs_run(tmp_path / "flip", 6)
    assert flipped == (1, slipped[1] + 1)


@pytest.mark.parametrize("mode", [2, 3], ids=["all_zeros", "all_ones"])
def test_constant_stream_counts_every_bit(tmp_path, mode):
    _, after, _ = prbs_run(tmp_path, mode)
    # 64 words plus the clearing clock, every bit an error, and sync lost
    assert after[0] == 0
    assert 64 * 32 <= after[1] <= 66 * 32


# trim search against slicers with known offsets
TRIM = """
`timescale 1ps/1ps
module trim_bench;
  logic clk = 0, rst_n, start = 0, busy, done;
  logic [31:0] d_word = 0, e_word = 0;
  logic [6:0] trim_d [4];
  logic [6:0] trim_e [4];
  logic [7:0] out_of_range;
  int offset [8];
  int seed = 5;
  gt_trim dut (.clk, .rst_n, .start, .d_word, .e_word, .window_log2(4'd3), .settle_words(4'd2),
               .trim_d, .trim_e, .busy, .done, .out_of_range);
  always #1000 clk = ~clk;

  function automatic int signed_code(input logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  // slicer k decides offset - trim + noise > 0, noise uniform in -2..2 codes
  always @(negedge clk) begin
    for (int n = 0; n < 32; n++) begin
      d_word[n] = offset[n %% 4] - signed_code(trim_d[n %% 4]) + $dist_uniform(seed, -2, 2) > 0;
      e_word[n] = offset[4 + n %% 4] - signed_code(trim_e[n %% 4]) + $dist_uniform(seed, -2, 2) > 0;
    end
  end

  initial begin
    offset = '{%(offsets)s};
    rst_n = 0;
    #500 rst_n = 1;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    wait (done);
    @(negedge clk);
    for (int k = 0; k < 4; k++) $display("trim d%%0d %%0d", k, signed_code(trim_d[k]));
    for (int k = 0; k < 4; k++) $display("trim e%%0d %%0d", k, signed_code(trim_e[k]));
    $display("flags %%0d words %%0d", out_of_range, $time / 2000);
    $finish;
  end
endmodule
"""


def trim_run(tmp_path, offsets):
    text = simulate(tmp_path, TRIM % {"offsets": ", ".join(str(x) for x in offsets)}, ["gt_trim.sv"])
    codes = {name: int(value) for name, value in re.findall(r"trim (\w\d) (-?\d+)", text)}
    flags, words = re.search(r"flags (\d+) words (\d+)", text).groups()
    found = [codes["d%d" % k] for k in range(4)] + [codes["e%d" % k] for k in range(4)]
    return found, int(flags), int(words)


def test_trim_finds_each_offset(tmp_path):
    offsets = [7, -13, 40, -62, 0, 25, -1, 55]
    found, flags, words = trim_run(tmp_path, offsets)
    assert flags == 0
    assert np.all(np.abs(np.array(found) - np.array(offsets)) <= 2), found
    # nine measurements of 2 + 1 settling and 8 counted words, with a clock for each decision
    assert words < 9 * 13
    # not simply symmetric: the sign is followed
    assert found[1] < 0 < found[2]


def test_trim_flags_offsets_beyond_range(tmp_path):
    offsets = [64, -13, 40, -62, 0, -64, -1, 55]
    found, flags, _ = trim_run(tmp_path, offsets)
    assert flags == 0b00100001
    # flagged slicers keep the end nearer to 50 %, the others are trimmed
    assert found[0] == 63 and found[5] == -63
    assert abs(found[2] - 40) <= 2 and abs(found[7] - 55) <= 2


# sign-sign adaptation
ADAPT = """
`timescale 1ps/1ps
module adapt_bench;
  logic clk = 0, rst_n, load = 0;
  logic [31:0] d_word = 0, e_word = 0;
  logic [5:0] tap, level;
  logic last = 0, earlier;
  int mode, seed = 3;
  gt_adapt dut (.clk, .rst_n, .d_word, .e_word, .tap_enable(1'b1), .level_enable(1'b1), .load,
                .tap_start(6'd30), .level_start(6'd30), .tap_threshold(8'd16), .level_threshold(8'd16),
                .tap, .level);
  always #1000 clk = ~clk;

  // e follows the previous decision (mode 0), its opposite (1), or is held at 1 (2) or 0 (3)
  always @(negedge clk) begin
    d_word = $random(seed);
    for (int n = 0; n < 32; n++) begin
      earlier = (n == 0) ? last : d_word[n - 1];
      case (mode)
        0: e_word[n] = earlier;
        1: e_word[n] = ~earlier;
        2: e_word[n] = 1'b1;
        default: e_word[n] = 1'b0;
      endcase
    end
    last = d_word[31];
  end

  initial begin
    void'($value$plusargs("mode=%d", mode));
    rst_n = 0;
    #500 rst_n = 1;
    @(negedge clk) load = 1;
    @(negedge clk) load = 0;
    repeat (10) @(negedge clk);
    $display("early tap=%0d level=%0d", tap, level);
    repeat (100) @(negedge clk);
    $display("late tap=%0d level=%0d", tap, level);
    $finish;
  end
endmodule
"""


def adapt_run(tmp_path, mode):
    text = simulate(tmp_path, ADAPT, ["gt_adapt.sv"], ["+mode=%d" % mode])
    early = tuple(int(x) for x in re.search(r"early tap=(\d+) level=(\d+)", text).groups())
    late = tuple(int(x) for x in re.search(r"late tap=(\d+) level=(\d+)", text).groups())
    return early, late


def test_tap_rises_when_error_follows_previous_bit(tmp_path):
    early, late = adapt_run(tmp_path, 0)
    # about sixteen votes a word against a threshold of 16: one step a word, then the limit
    assert 33 <= early[0] <= 40 and late[0] == 63
    assert abs(late[1] - 30) <= 8


def test_tap_falls_when_error_opposes_previous_bit(tmp_path):
    early, late = adapt_run(tmp_path, 1)
    assert 20 <= early[0] <= 27 and late[0] == 0


def test_level_follows_error_sign(tmp_path):
    _, high = adapt_run(tmp_path, 2)
    _, low = adapt_run(tmp_path, 3)
    assert high[1] == 63 and low[1] == 0
