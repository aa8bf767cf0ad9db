import pathlib
import re
import shutil
import subprocess

import pytest

from model.cdr_loop import CdrLoop, votes

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "cdr_votes.txt"

BENCH = r"""
`timescale 1ps/1ps
module cdr_bench;
  logic clk = 0, rst_n;
  logic [31:0] d_word = 0, e_word = 0;
  logic [3:0] pd_up_weight, pd_dn_weight, int_gain;
  logic [5:0] prop_gain;
  logic invert;
  logic [6:0] pi_code_i, pi_code_q;
  logic [5:0] up_count, dn_count;
  logic signed [10:0] vote_sum;
  logic signed [19:0] integral;
  logic signed [13:0] acc;
  logic [63:0] words [0:65535];
  int count, status;

  gt_cdr dut (.clk, .rst_n, .d_word, .e_word, .enable(1'b1), .clear(1'b0), .load(1'b0),
              .load_code(7'd0), .invert, .pd_up_weight, .pd_dn_weight, .prop_gain, .int_gain,
              .pi_code_i, .pi_code_q, .up_count, .dn_count, .vote_sum, .integral, .acc);

  always #1000 clk = ~clk;

  initial begin
    status = $value$plusargs("up=%d", pd_up_weight);
    status = $value$plusargs("dn=%d", pd_dn_weight);
    status = $value$plusargs("prop=%d", prop_gain);
    status = $value$plusargs("int=%d", int_gain);
    status = $value$plusargs("invert=%d", invert);
    status = $value$plusargs("count=%d", count);
    $readmemh("words.hex", words, 0, count - 1);
    rst_n = 0;
    #500 rst_n = 1;
    for (int k = 0; k < count; k++) begin
      {d_word, e_word} = words[k];
      @(posedge clk);
      #1;
      $display("%0d %0d %0d %0d %0d %0d %0d", k, pi_code_i, pi_code_q, integral, acc, up_count, dn_count);
    end
    $finish;
  end
endmodule
"""

SETTINGS = [
    {},
    {"pd_up_weight": 15, "pd_dn_weight": 3, "prop_gain": 63, "int_gain": 15, "cdr_invert": 1},
    {"pd_up_weight": 5, "pd_dn_weight": 11, "prop_gain": 7, "int_gain": 1},
]


def read_words(path):
    words = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        d_text, e_text = line.split()
        words.append((int(d_text, 16), int(e_text, 16)))
    if not words:
        raise ValueError("no words in %s" % path)
    return words


def run_rtl(tmp_path, words, fields):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    (tmp_path / "bench.sv").write_text(BENCH)
    (tmp_path / "words.hex").write_text("".join("%08x%08x\n" % word for word in words))
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv",
                    str(ROOT / "rtl" / "gt_cdr.sv")], cwd=tmp_path, check=True)
    values = dict(CdrLoop.DEFAULTS, **fields)
    arguments = ["+up=%d" % values["pd_up_weight"], "+dn=%d" % values["pd_dn_weight"],
                 "+prop=%d" % values["prop_gain"], "+int=%d" % values["int_gain"],
                 "+invert=%d" % values["cdr_invert"], "+count=%d" % len(words)]
    result = subprocess.run(["vvp", "-n", "bench.vvp"] + arguments, cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    rows = [tuple(int(x) for x in line.split()) for line in result.stdout.splitlines()
            if line and line[0].isdigit()]
    assert len(rows) == len(words), "the RTL bench printed %d of %d words" % (len(rows), len(words))
    return rows


@pytest.mark.parametrize("fields", SETTINGS, ids=["reset", "fast_inverted", "slow_late"])
def test_rtl_matches_twin_word_by_word(tmp_path, fields):
    words = read_words(CASE)
    rows = run_rtl(tmp_path, words, fields)
    loop = CdrLoop(**fields)
    codes = set()
    integrals = []
    for (d_word, e_word), (k, code_i, code_q, integral, acc, up, down) in zip(words, rows):
        loop.step(d_word, e_word)
        assert (code_i, code_q, integral, acc, up, down) == \
            (loop.code, loop.code_q, loop.integral, loop.acc, loop.up_count, loop.dn_count), "word %d differs" % k
        codes.add(code_i)
        integrals.append(integral)
    # the stream must move the loop, not just sit at reset
    assert len(codes) > 20
    changes = [b - a for a, b in zip(integrals, integrals[1:])]
    assert max(changes) > 0 > min(changes)


# Words whose bit 0 and bit 31 vote or not by the neighbouring words' bits, with each word's counts.
# A word's counts appear two clocks after it is taken in.
BOUNDARY = [
    ((0x00000000, 0x00000000), (0, 0)),
    # bit 0 after a word ending in 0 has equal neighbours: no vote
    ((0x00000001, 0x00000001), (0, 0)),
    # bit 31 before a word starting with 1 votes; e = 0 differs from d(n+1): UP
    ((0x80000000, 0x00000000), (1, 0)),
    # bit 0 after a word ending in 1 votes; e = 1 differs from d(n+1) = 0: UP
    ((0x00000001, 0x00000001), (1, 0)),
    # the same two with e equal to d(n+1): DN
    ((0x80000000, 0x80000000), (0, 1)),
    ((0x00000001, 0x00000000), (0, 1)),
    # bit 31 votes UP; bit 0 of the next word has 1 on both sides, so only its bit 1 votes (DN)
    ((0x80000000, 0x00000000), (1, 0)),
    ((0x00000003, 0x00000000), (0, 1)),
    # bit 31 before a word starting with 0 has equal neighbours
    ((0x80000000, 0x80000000), (0, 0)),
    ((0x00000000, 0x00000000), (0, 0)),
    # a run of ones votes at its two ends only
    ((0x0000FF00, 0x00000000), (1, 1)),
    ((0x00000000, 0x00000000), (0, 0)),
    ((0x00000000, 0x00000000), (0, 0)),
]


def test_rtl_and_twin_vote_at_word_boundaries(tmp_path):
    words = [word for word, _ in BOUNDARY]
    rows = run_rtl(tmp_path, words, {})
    loop = CdrLoop()
    for k, ((d_word, e_word), row) in enumerate(zip(words, rows)):
        loop.step(d_word, e_word)
        assert row[5:] == (loop.up_count, loop.dn_count), "word %d differs" % k
    counts = [row[5:] for row in rows]
    # the counts of word k are read after word k + 2 is taken in
    expected = [(0, 0), (0, 0)] + [answer for _, answer in BOUNDARY[:-2]]
    assert counts == expected


def test_saturation_and_wrap_are_reached():
    loop = CdrLoop(pd_up_weight=15, pd_dn_weight=3, prop_gain=63, int_gain=15, cdr_invert=1)
    seen_wrap = False
    limit = (1 << (CdrLoop.INTEGRAL_WIDTH - 1)) - 1
    integral_limit = False
    for d_word, e_word in read_words(CASE):
        before = loop.code
        loop.step(d_word, e_word)
        seen_wrap |= {before, loop.code} == {0, 127}
        integral_limit |= abs(loop.integral) >= limit
    assert seen_wrap and integral_limit


def test_vote_rule_by_hand():
    # bits 1 and 2 of 0110 have unequal neighbours; e differing from d(n+1) is early (UP)
    assert votes(0b110, 0b100, 0, 0) == (2, 0)
    # e equal to d(n+1) is late (DN)
    assert votes(0b110, 0b010, 0, 0) == (0, 2)
    assert votes(0b110, 0b000, 0, 0) == (1, 1)
    # an isolated one has equal neighbours and casts no vote, whatever e
    assert votes(0b010, 0b010, 0, 0) == (0, 0)
    assert votes(0b010, 0b000, 0, 0) == (0, 0)
    # bit 0 takes the last word's d[31] as d(n-1)
    assert votes(0b01, 0b01, 0, 1) == (1, 0)
    assert votes(0b01, 0b00, 0, 1) == (0, 1)
    assert votes(0b01, 0b01, 0, 0) == (0, 0)
    # bit 31 takes d[0] of the next word as d(n+1)
    assert votes(1 << 31, 0, 1, 0) == (1, 0)
    assert votes(1 << 31, 1 << 31, 1, 0) == (0, 1)
    assert votes(1 << 31, 0, 0, 0) == (0, 0)
    # no vote where d = 0
    assert votes(0, 0xFFFFFFFF, 1, 1) == (0, 0)
    # all ones: no bit has unequal neighbours
    assert votes(0xFFFFFFFF, 0, 1, 1) == (0, 0)


def test_step_is_one_code_at_most_and_latency():
    loop = CdrLoop(prop_gain=63, int_gain=15)
    # 0110 repeated: bits 1 and 2 of each nibble vote, e = 0 is UP for bit 1 and DN for bit 2, so
    # e = 1 on bit 2 makes both UP
    early = (0x66666666, 0x44444444)
    codes = [loop.step(*early) for _ in range(12)]
    assert codes[:CdrLoop.LATENCY_WORDS] == [0] * CdrLoop.LATENCY_WORDS
    assert codes[CdrLoop.LATENCY_WORDS] == 1
    assert all(b - a in (0, 1) for a, b in zip(codes, codes[1:]))


def test_bad_fields_fail():
    with pytest.raises(KeyError):
        CdrLoop(prop=3)
    with pytest.raises(ValueError):
        CdrLoop(pd_up_weight=16)


def test_latency_stated_in_rtl_matches_twin():
    text = (ROOT / "rtl" / "gt_cdr.sv").read_text()
    stated = [int(x) for x in re.findall(r"localparam int LATENCY_WORDS = (\d+);", text)]
    assert stated == [CdrLoop.LATENCY_WORDS]
    assert CdrLoop.LATENCY_WORDS <= 8
