`timescale 1ps/1ps

// Sign-sign LMS of the DFE tap and of the error slicer level, using only bits with d(n) = 1, where the
// error sample says whether the sample lies above +level. Net votes of each word go into an
// accumulator, and a code moves by one when the accumulator reaches its threshold, which keeps both
// codes slow next to the CDR. Both codes saturate in 0..63.
module gt_adapt (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] d_word,
  input  logic [31:0] e_word,
  input  logic        tap_enable,
  input  logic        level_enable,
  input  logic        load,
  input  logic [5:0]  tap_start,
  input  logic [5:0]  level_start,
  input  logic [7:0]  tap_threshold,
  input  logic [7:0]  level_threshold,
  output logic [5:0]  tap,
  output logic [5:0]  level
);

  logic [31:0] d_current, e_current;
  logic        d_last;
  logic [31:0] d_before, tap_up, tap_dn, level_up, level_dn;
  logic [5:0]  tap_up_total, tap_dn_total, level_up_total, level_dn_total;
  logic signed [6:0] tap_votes, level_votes;
  logic signed [9:0] tap_acc, level_acc;
  logic signed [10:0] tap_sum, level_sum;

  // votes of one word
  assign d_before = {d_current[30:0], d_last};
  assign tap_up = d_current & ~(e_current ^ d_before);
  assign tap_dn = d_current & (e_current ^ d_before);
  assign level_up = d_current & e_current;
  assign level_dn = d_current & ~e_current;

  always_comb begin
    tap_up_total = '0;
    tap_dn_total = '0;
    level_up_total = '0;
    level_dn_total = '0;
    for (int n = 0; n < 32; n++) begin
      tap_up_total = tap_up_total + 6'(tap_up[n]);
      tap_dn_total = tap_dn_total + 6'(tap_dn[n]);
      level_up_total = level_up_total + 6'(level_up[n]);
      level_dn_total = level_dn_total + 6'(level_dn[n]);
    end
  end

  assign tap_sum = 11'(tap_acc) + 11'(tap_votes);
  assign level_sum = 11'(level_acc) + 11'(level_votes);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d_current <= '0;
      e_current <= '0;
      d_last <= 1'b0;
      tap_votes <= '0;
      level_votes <= '0;
    end else begin
      d_current <= d_word;
      e_current <= e_word;
      d_last <= d_current[31];
      tap_votes <= signed'({1'b0, tap_up_total}) - signed'({1'b0, tap_dn_total});
      level_votes <= signed'({1'b0, level_up_total}) - signed'({1'b0, level_dn_total});
    end
  end

  // tap accumulator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap <= '0;
      tap_acc <= '0;
    end else if (load) begin
      tap <= tap_start;
      tap_acc <= '0;
    end else if (tap_enable) begin
      if (tap_sum >= signed'({3'b0, tap_threshold})) begin
        tap_acc <= '0;
        if (tap != 6'd63)
          tap <= tap + 6'd1;
      end else if (tap_sum <= -signed'({3'b0, tap_threshold})) begin
        tap_acc <= '0;
        if (tap != 6'd0)
          tap <= tap - 6'd1;
      end else begin
        tap_acc <= 10'(tap_sum);
      end
    end
  end

  // level accumulator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level <= '0;
      level_acc <= '0;
    end else if (load) begin
      level <= level_start;
      level_acc <= '0;
    end else if (level_enable) begin
      if (level_sum >= signed'({3'b0, level_threshold})) begin
        level_acc <= '0;
        if (level != 6'd63)
          level <= level + 6'd1;
      end else if (level_sum <= -signed'({3'b0, level_threshold})) begin
        level_acc <= '0;
        if (level != 6'd0)
          level <= level - 6'd1;
      end else begin
        level_acc <= 10'(level_sum);
      end
    end
  end

endmodule
