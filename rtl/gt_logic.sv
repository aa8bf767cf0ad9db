`timescale 1ps/1ps

// Logic of one gangtrack lane: deserialiser, bring-up sequencer, trim, CDR, adaptation, PRBS checker
// and registers. Everything after gt_deser runs on the divided word clock, which also clocks the APB.
// The lane controls leave through registers, except pi_code_i, which is the CDR's own code register
// (an override loads it), so the loop latency is that of gt_cdr.
module gt_logic (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [7:0]  d,
  input  logic [7:0]  e,

  // APB, clocked by word_clk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // status
  output logic        word_clk,
  output logic [3:0]  seq_state,
  output logic [3:0]  seq_fail,
  output logic        locked,
  output logic        prbs_sync,

  // lane controls
  output logic [6:0]  pi_code_i,
  output logic [6:0]  pi_code_q,
  output logic [5:0]  tap,
  output logic [5:0]  level,
  output logic [6:0]  trim_d0,
  output logic [6:0]  trim_d1,
  output logic [6:0]  trim_d2,
  output logic [6:0]  trim_d3,
  output logic [6:0]  trim_e0,
  output logic [6:0]  trim_e1,
  output logic [6:0]  trim_e2,
  output logic [6:0]  trim_e3,
  output logic [3:0]  kp,
  output logic        assist_en,
  output logic [3:0]  rdac,
  output logic [2:0]  cp_up,
  output logic [2:0]  cp_dn,
  output logic        cal
);

  // resets, asserted at once and released on each clock
  logic [1:0] reset_fast, reset_word;
  logic       rst_fast_n, rst_word_n;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n)
      reset_fast <= '0;
    else
      reset_fast <= {reset_fast[0], 1'b1};
  end
  assign rst_fast_n = reset_fast[1];

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n)
      reset_word <= '0;
    else
      reset_word <= {reset_word[0], 1'b1};
  end
  assign rst_word_n = reset_word[1];

  // deserialiser
  logic [31:0] d_word, e_word;

  gt_deser deser (
    .clk2g, .rst_n(rst_fast_n), .d, .e, .word_clk, .d_word, .e_word
  );

  // registers
  logic       seq_enable, assist_allowed, cdr_invert, prbs_loopback;
  logic       tap_adapt_enable, level_adapt_enable, restart, prbs_clear, prbs_inject;
  logic       override_pi, override_tap, override_level, override_trim, override_assist_en, override_cal;
  logic [6:0] forced_pi_code;
  logic [5:0] forced_tap, forced_level;
  logic       forced_assist_en, forced_cal;
  logic [6:0] forced_trim_d [4];
  logic [6:0] forced_trim_e [4];
  logic [5:0] prop_gain;
  logic [3:0] int_gain, pd_up_weight, pd_dn_weight;
  logic [7:0] tap_threshold, level_threshold;
  logic [5:0] tap_start, level_start;
  logic [3:0] trim_window_log2, trim_settle_words, lock_window_log2, density_shift, vote_shift;
  logic [3:0] balance_shift, lock_windows, loss_windows, prbs_window_log2, prbs_tolerance_shift;
  logic [15:0] trim_timeout, acquire_timeout, assist_timeout;

  // status
  logic [3:0]  fail_code, state_code;
  logic        trim_busy, trim_done, window_good;
  logic [2:0]  window_faults;
  logic [7:0]  trim_out_of_range;
  logic [6:0]  trim_d_code [4];
  logic [6:0]  trim_e_code [4];
  logic [6:0]  trim_d_out [4];
  logic [6:0]  trim_e_out [4];
  logic signed [19:0] cdr_integral;
  logic [31:0] prbs_errors, prbs_pattern;
  logic [15:0] relock_count;

  gt_regs regs (
    .clk(word_clk), .rst_n(rst_word_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .seq_enable, .assist_allowed, .cdr_invert, .prbs_loopback, .tap_adapt_enable, .level_adapt_enable,
    .restart, .prbs_clear, .prbs_inject,
    .override_pi, .override_tap, .override_level, .override_trim, .override_assist_en, .override_cal,
    .forced_pi_code, .forced_tap, .forced_level, .forced_assist_en, .forced_cal,
    .forced_trim_d, .forced_trim_e,
    .kp, .rdac, .cp_up, .cp_dn,
    .prop_gain, .int_gain, .pd_up_weight, .pd_dn_weight,
    .tap_threshold, .level_threshold, .tap_start, .level_start,
    .trim_window_log2, .trim_settle_words, .lock_window_log2, .density_shift, .vote_shift,
    .balance_shift, .lock_windows, .loss_windows, .prbs_window_log2, .prbs_tolerance_shift,
    .trim_timeout, .acquire_timeout, .assist_timeout,
    .state_code, .fail_code, .locked, .prbs_sync, .trim_busy, .window_good, .window_faults,
    .trim_out_of_range, .pi_code_i, .pi_code_q, .tap, .level,
    .trim_d(trim_d_out), .trim_e(trim_e_out),
    .cdr_integral, .prbs_errors, .relock_count, .prbs_pattern
  );

  // sequencer
  logic       seq_cal, trim_start, cdr_enable, cdr_clear, adapt_enable, adapt_load, seq_assist_en;
  logic [5:0] up_count, dn_count;

  gt_seq seq (
    .clk(word_clk), .rst_n(rst_word_n), .enable(seq_enable), .restart, .d_word,
    .up_count, .dn_count, .pd_up_weight, .pd_dn_weight,
    .trim_busy, .trim_done, .trim_out_of_range, .assist_allowed,
    .window_log2(lock_window_log2), .density_shift, .vote_shift, .balance_shift,
    .lock_windows, .loss_windows, .trim_timeout, .acquire_timeout, .assist_timeout,
    .cal(seq_cal), .trim_start, .cdr_enable, .cdr_clear, .adapt_enable, .adapt_load,
    .assist_en(seq_assist_en), .locked, .state_code, .fail_code, .relock_count,
    .window_good, .window_faults
  );

  assign seq_state = state_code;
  assign seq_fail = fail_code;

  gt_trim trim (
    .clk(word_clk), .rst_n(rst_word_n), .start(trim_start), .d_word, .e_word,
    .window_log2(trim_window_log2), .settle_words(trim_settle_words),
    .trim_d(trim_d_code), .trim_e(trim_e_code), .busy(trim_busy), .done(trim_done),
    .out_of_range(trim_out_of_range)
  );

  // CDR
  logic signed [10:0] vote_sum;
  logic signed [13:0] cdr_acc;

  gt_cdr cdr (
    .clk(word_clk), .rst_n(rst_word_n), .d_word, .e_word,
    .enable(cdr_enable), .clear(cdr_clear), .load(override_pi), .load_code(forced_pi_code),
    .invert(cdr_invert), .pd_up_weight, .pd_dn_weight, .prop_gain, .int_gain,
    .pi_code_i, .pi_code_q, .up_count, .dn_count, .vote_sum, .integral(cdr_integral), .acc(cdr_acc)
  );

  // adaptation
  logic [5:0] adapt_tap, adapt_level;

  gt_adapt adapt (
    .clk(word_clk), .rst_n(rst_word_n), .d_word, .e_word,
    .tap_enable(adapt_enable && tap_adapt_enable), .level_enable(adapt_enable && level_adapt_enable),
    .load(adapt_load), .tap_start, .level_start, .tap_threshold, .level_threshold,
    .tap(adapt_tap), .level(adapt_level)
  );

  // PRBS
  gt_prbs prbs (
    .clk(word_clk), .rst_n(rst_word_n), .d_word, .loopback(prbs_loopback), .inject(prbs_inject),
    .clear(prbs_clear), .window_log2(prbs_window_log2), .tolerance_shift(prbs_tolerance_shift),
    .pattern(prbs_pattern), .sync(prbs_sync), .errors(prbs_errors)
  );

  // lane control registers; the trims are made with tap and level at their zero codes
  always_ff @(posedge word_clk or negedge rst_word_n) begin
    if (!rst_word_n) begin
      tap <= '0;
      level <= '0;
      assist_en <= 1'b0;
      cal <= 1'b0;
      for (int way = 0; way < 4; way++) begin
        trim_d_out[way] <= '0;
        trim_e_out[way] <= '0;
      end
    end else begin
      tap <= override_tap ? forced_tap : (seq_cal ? 6'd0 : adapt_tap);
      level <= override_level ? forced_level : (seq_cal ? 6'd0 : adapt_level);
      assist_en <= override_assist_en ? forced_assist_en : seq_assist_en;
      cal <= override_cal ? forced_cal : seq_cal;
      for (int way = 0; way < 4; way++) begin
        trim_d_out[way] <= override_trim ? forced_trim_d[way] : trim_d_code[way];
        trim_e_out[way] <= override_trim ? forced_trim_e[way] : trim_e_code[way];
      end
    end
  end

  assign trim_d0 = trim_d_out[0];
  assign trim_d1 = trim_d_out[1];
  assign trim_d2 = trim_d_out[2];
  assign trim_d3 = trim_d_out[3];
  assign trim_e0 = trim_e_out[0];
  assign trim_e1 = trim_e_out[1];
  assign trim_e2 = trim_e_out[2];
  assign trim_e3 = trim_e_out[3];

endmodule
