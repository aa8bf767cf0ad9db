`timescale 1ps/1ps

// Digital CDR loop: counts the weighted early/late votes of each 32-bit word, runs them through a
// proportional and an integral path, and turns the phase increment into single PI code steps with a
// first-order delta-sigma accumulator (one code = 2^ACC_FRAC). The pipeline is fixed: a word taken in
// at clock edge k is voted at k+2 (its bit 31 needs the next word's d[0]), summed at k+3, and moves
// pi_code_i at k+4, so LATENCY_WORDS = 4 word clocks from the edge that takes the word in. A bit votes
// only where d(n-1) differs from d(n+1), so bit 0 also takes d[31] of the word before.
module gt_cdr #(
  parameter int INT_SHIFT = 8,
  parameter int INTEGRAL_WIDTH = 20,
  parameter int ACC_FRAC = 12,
  parameter int ACC_WIDTH = 14
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] d_word,
  input  logic [31:0] e_word,
  input  logic        enable,
  input  logic        clear,
  input  logic        load,
  input  logic [6:0]  load_code,
  input  logic        invert,
  input  logic [3:0]  pd_up_weight,
  input  logic [3:0]  pd_dn_weight,
  input  logic [5:0]  prop_gain,
  input  logic [3:0]  int_gain,
  output logic [6:0]  pi_code_i,
  output logic [6:0]  pi_code_q,
  output logic [5:0]  up_count,
  output logic [5:0]  dn_count,
  output logic signed [10:0] vote_sum,
  output logic signed [INTEGRAL_WIDTH-1:0] integral,
  output logic signed [ACC_WIDTH-1:0] acc
);

  // word clocks from taking a word in to the code step it causes (CdrLoop.LATENCY_WORDS)
  localparam int LATENCY_WORDS = 4;

  localparam int ONE = 1 << ACC_FRAC;
  localparam int HALF = 1 << (ACC_FRAC - 1);
  localparam int INTEGRAL_MAX = (1 << (INTEGRAL_WIDTH - 1)) - 1;
  localparam int ACC_MAX = (1 << (ACC_WIDTH - 1)) - 1;

  logic [31:0] d_current, e_current, d_previous, e_previous;
  logic        d_before;
  logic [31:0] d_next, d_last, voting, up_bits, dn_bits;
  logic [5:0]  up_total, dn_total;
  logic [9:0]  up_weighted, dn_weighted;

  // votes on the previous word
  assign d_next = {d_current[0], d_previous[31:1]};
  assign d_last = {d_previous[30:0], d_before};
  assign voting = d_previous & (d_last ^ d_next);
  assign up_bits = voting & (e_previous ^ d_next);
  assign dn_bits = voting & ~(e_previous ^ d_next);

  always_comb begin
    up_total = '0;
    dn_total = '0;
    for (int n = 0; n < 32; n++) begin
      up_total = up_total + 6'(up_bits[n]);
      dn_total = dn_total + 6'(dn_bits[n]);
    end
  end

  // The sequencer's lock check weighs the same counts, and synthesis shares these products with it.
  assign up_weighted = pd_up_weight * up_count;
  assign dn_weighted = pd_dn_weight * dn_count;

  // loop filter
  logic signed [16:0] increment;
  logic signed [INTEGRAL_WIDTH+1:0] integral_sum;
  logic signed [ACC_WIDTH+3:0] acc_sum;
  logic signed [ACC_WIDTH-1:0] acc_saturated, acc_next;
  logic signed [1:0] step;

  assign increment = 17'(signed'({1'b0, prop_gain}) * vote_sum)
                   + 17'(integral >>> INT_SHIFT);
  assign integral_sum = (INTEGRAL_WIDTH+2)'(integral)
                      + (INTEGRAL_WIDTH+2)'(signed'({1'b0, int_gain}) * vote_sum);
  assign acc_sum = (ACC_WIDTH+4)'(acc) + (ACC_WIDTH+4)'(increment);

  always_comb begin
    if (acc_sum > ACC_MAX)
      acc_saturated = ACC_WIDTH'(ACC_MAX);
    else if (acc_sum < -ACC_MAX - 1)
      acc_saturated = ACC_WIDTH'(-ACC_MAX - 1);
    else
      acc_saturated = ACC_WIDTH'(acc_sum);

    if (acc_saturated > HALF) begin
      step = 2'sd1;
      acc_next = acc_saturated - ACC_WIDTH'(ONE);
    end else if (acc_saturated < -HALF) begin
      step = -2'sd1;
      acc_next = acc_saturated + ACC_WIDTH'(ONE);
    end else begin
      step = 2'sd0;
      acc_next = acc_saturated;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d_current <= '0;
      e_current <= '0;
      d_previous <= '0;
      e_previous <= '0;
      d_before <= 1'b0;
      up_count <= '0;
      dn_count <= '0;
      vote_sum <= '0;
    end else begin
      d_current <= d_word;
      e_current <= e_word;
      d_previous <= d_current;
      e_previous <= e_current;
      d_before <= d_previous[31];
      up_count <= up_total;
      dn_count <= dn_total;
      vote_sum <= signed'(11'(up_weighted) - 11'(dn_weighted));
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= '0;
      acc <= '0;
      pi_code_i <= '0;
    end else if (load) begin
      acc <= '0;
      pi_code_i <= load_code;
    end else if (clear) begin
      integral <= '0;
      acc <= '0;
    end else if (enable) begin
      if (integral_sum > INTEGRAL_MAX)
        integral <= INTEGRAL_WIDTH'(INTEGRAL_MAX);
      else if (integral_sum < -INTEGRAL_MAX - 1)
        integral <= INTEGRAL_WIDTH'(-INTEGRAL_MAX - 1);
      else
        integral <= INTEGRAL_WIDTH'(integral_sum);
      acc <= acc_next;
      // UP (early) steps the code by +1 unless inverted
      if (step == 2'sd1)
        pi_code_i <= invert ? pi_code_i - 7'd1 : pi_code_i + 7'd1;
      else if (step == -2'sd1)
        pi_code_i <= invert ? pi_code_i + 7'd1 : pi_code_i - 7'd1;
    end
  end

  assign pi_code_q = pi_code_i + 7'd32;

endmodule
