`timescale 1ps/1ps

// APB register block on the word clock, zero wait states. Command bits are one-clock pulses and read
// as zero. Status fields read the values as driven to the lane.
module gt_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control
  output logic        seq_enable,
  output logic        assist_allowed,
  output logic        cdr_invert,
  output logic        prbs_loopback,
  output logic        tap_adapt_enable,
  output logic        level_adapt_enable,
  output logic        restart,
  output logic        prbs_clear,
  output logic        prbs_inject,

  // overrides
  output logic        override_pi,
  output logic        override_tap,
  output logic        override_level,
  output logic        override_trim,
  output logic        override_assist_en,
  output logic        override_cal,
  output logic [6:0]  forced_pi_code,
  output logic [5:0]  forced_tap,
  output logic [5:0]  forced_level,
  output logic        forced_assist_en,
  output logic        forced_cal,
  output logic [6:0]  forced_trim_d [4],
  output logic [6:0]  forced_trim_e [4],

  // assist
  output logic [3:0]  kp,
  output logic [3:0]  rdac,
  output logic [2:0]  cp_up,
  output logic [2:0]  cp_dn,

  // loops
  output logic [5:0]  prop_gain,
  output logic [3:0]  int_gain,
  output logic [3:0]  pd_up_weight,
  output logic [3:0]  pd_dn_weight,
  output logic [7:0]  tap_threshold,
  output logic [7:0]  level_threshold,
  output logic [5:0]  tap_start,
  output logic [5:0]  level_start,

  // trim and lock
  output logic [3:0]  trim_window_log2,
  output logic [3:0]  trim_settle_words,
  output logic [3:0]  lock_window_log2,
  output logic [3:0]  density_shift,
  output logic [3:0]  vote_shift,
  output logic [3:0]  balance_shift,
  output logic [3:0]  lock_windows,
  output logic [3:0]  loss_windows,
  output logic [3:0]  prbs_window_log2,
  output logic [3:0]  prbs_tolerance_shift,
  output logic [15:0] trim_timeout,
  output logic [15:0] acquire_timeout,
  output logic [15:0] assist_timeout,

  // status
  input  logic [3:0]  state_code,
  input  logic [3:0]  fail_code,
  input  logic        locked,
  input  logic        prbs_sync,
  input  logic        trim_busy,
  input  logic        window_good,
  input  logic [2:0]  window_faults,
  input  logic [7:0]  trim_out_of_range,
  input  logic [6:0]  pi_code_i,
  input  logic [6:0]  pi_code_q,
  input  logic [5:0]  tap,
  input  logic [5:0]  level,
  input  logic [6:0]  trim_d [4],
  input  logic [6:0]  trim_e [4],
  input  logic signed [19:0] cdr_integral,
  input  logic [31:0] prbs_errors,
  input  logic [15:0] relock_count,
  input  logic [31:0] prbs_pattern
);

  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] COMMAND = 8'h04;
  localparam logic [7:0] OVERRIDE = 8'h08;
  localparam logic [7:0] OVERRIDE_CODES = 8'h0C;
  localparam logic [7:0] OVERRIDE_TRIM_D = 8'h10;
  localparam logic [7:0] OVERRIDE_TRIM_E = 8'h14;
  localparam logic [7:0] ASSIST = 8'h18;
  localparam logic [7:0] CDR = 8'h1C;
  localparam logic [7:0] ADAPT = 8'h20;
  localparam logic [7:0] TRIM = 8'h24;
  localparam logic [7:0] LOCK = 8'h28;
  localparam logic [7:0] TIMEOUT_TRIM = 8'h2C;
  localparam logic [7:0] TIMEOUT_ACQUIRE = 8'h30;
  localparam logic [7:0] TIMEOUT_ASSIST = 8'h34;
  localparam logic [7:0] STATUS = 8'h40;
  localparam logic [7:0] CODES = 8'h44;
  localparam logic [7:0] TRIM_D = 8'h48;
  localparam logic [7:0] TRIM_E = 8'h4C;
  localparam logic [7:0] CDR_INTEGRAL = 8'h50;
  localparam logic [7:0] PRBS_ERRORS = 8'h54;
  localparam logic [7:0] RELOCKS = 8'h58;
  localparam logic [7:0] PRBS_PATTERN = 8'h5C;

  logic [31:0] control, override, override_codes, override_trim_d, override_trim_e;
  logic [31:0] assist, cdr, adapt, trim, lock;
  logic [15:0] timeout_trim, timeout_acquire, timeout_assist;
  logic        write;

  assign write = psel && penable && pwrite;
  assign pready = 1'b1;
  assign pslverr = 1'b0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control <= 32'h0000_0033;
      override <= '0;
      override_codes <= '0;
      override_trim_d <= '0;
      override_trim_e <= '0;
      assist <= 32'h0000_148F;
      cdr <= 32'h0024_0A18;
      adapt <= 32'h1400_1010;
      trim <= 32'h0000_0043;
      lock <= 32'h4422_2336;
      timeout_trim <= 16'd1024;
      timeout_acquire <= 16'd8192;
      timeout_assist <= 16'd512;
      restart <= 1'b0;
      prbs_clear <= 1'b0;
      prbs_inject <= 1'b0;
    end else begin
      restart <= write && paddr == COMMAND && pwdata[0];
      prbs_clear <= write && paddr == COMMAND && pwdata[1];
      prbs_inject <= write && paddr == COMMAND && pwdata[2];
      if (write) begin
        case (paddr)
          CONTROL: control <= pwdata & 32'h0000_003F;
          OVERRIDE: override <= pwdata & 32'h0000_003F;
          OVERRIDE_CODES: override_codes <= pwdata & 32'h033F_3F7F;
          OVERRIDE_TRIM_D: override_trim_d <= pwdata & 32'h7F7F_7F7F;
          OVERRIDE_TRIM_E: override_trim_e <= pwdata & 32'h7F7F_7F7F;
          ASSIST: assist <= pwdata & 32'h0000_77FF;
          CDR: cdr <= pwdata & 32'h00FF_0F3F;
          ADAPT: adapt <= pwdata & 32'h3F3F_FFFF;
          TRIM: trim <= pwdata & 32'h0000_00FF;
          LOCK: lock <= pwdata;
          TIMEOUT_TRIM: timeout_trim <= pwdata[15:0];
          TIMEOUT_ACQUIRE: timeout_acquire <= pwdata[15:0];
          TIMEOUT_ASSIST: timeout_assist <= pwdata[15:0];
          default: ;
        endcase
      end
    end
  end

  assign seq_enable = control[0];
  assign assist_allowed = control[1];
  assign cdr_invert = control[2];
  assign prbs_loopback = control[3];
  assign tap_adapt_enable = control[4];
  assign level_adapt_enable = control[5];

  assign override_pi = override[0];
  assign override_tap = override[1];
  assign override_level = override[2];
  assign override_trim = override[3];
  assign override_assist_en = override[4];
  assign override_cal = override[5];
  assign forced_pi_code = override_codes[6:0];
  assign forced_tap = override_codes[13:8];
  assign forced_level = override_codes[21:16];
  assign forced_assist_en = override_codes[24];
  assign forced_cal = override_codes[25];

  always_comb begin
    for (int way = 0; way < 4; way++) begin
      forced_trim_d[way] = override_trim_d[8 * way +: 7];
      forced_trim_e[way] = override_trim_e[8 * way +: 7];
    end
  end

  assign kp = assist[3:0];
  assign rdac = assist[7:4];
  assign cp_up = assist[10:8];
  assign cp_dn = assist[14:12];

  assign prop_gain = cdr[5:0];
  assign int_gain = cdr[11:8];
  assign pd_up_weight = cdr[19:16];
  assign pd_dn_weight = cdr[23:20];

  assign tap_threshold = adapt[7:0];
  assign level_threshold = adapt[15:8];
  assign tap_start = adapt[21:16];
  assign level_start = adapt[29:24];

  assign trim_window_log2 = trim[3:0];
  assign trim_settle_words = trim[7:4];

  assign lock_window_log2 = lock[3:0];
  assign density_shift = lock[7:4];
  assign vote_shift = lock[11:8];
  assign balance_shift = lock[15:12];
  assign lock_windows = lock[19:16];
  assign loss_windows = lock[23:20];
  assign prbs_window_log2 = lock[27:24];
  assign prbs_tolerance_shift = lock[31:28];

  assign trim_timeout = timeout_trim;
  assign acquire_timeout = timeout_acquire;
  assign assist_timeout = timeout_assist;

  // read
  logic [31:0] read_value;

  always_comb begin
    case (paddr)
      CONTROL: read_value = control;
      OVERRIDE: read_value = override;
      OVERRIDE_CODES: read_value = override_codes;
      OVERRIDE_TRIM_D: read_value = override_trim_d;
      OVERRIDE_TRIM_E: read_value = override_trim_e;
      ASSIST: read_value = assist;
      CDR: read_value = cdr;
      ADAPT: read_value = adapt;
      TRIM: read_value = trim;
      LOCK: read_value = lock;
      TIMEOUT_TRIM: read_value = {16'd0, timeout_trim};
      TIMEOUT_ACQUIRE: read_value = {16'd0, timeout_acquire};
      TIMEOUT_ASSIST: read_value = {16'd0, timeout_assist};
      STATUS: read_value = {8'd0, trim_out_of_range, 1'b0, window_faults, window_good,
                            trim_busy, prbs_sync, locked, fail_code, state_code};
      CODES: read_value = {2'd0, level, 2'd0, tap, 1'b0, pi_code_q, 1'b0, pi_code_i};
      TRIM_D: read_value = {1'b0, trim_d[3], 1'b0, trim_d[2], 1'b0, trim_d[1], 1'b0, trim_d[0]};
      TRIM_E: read_value = {1'b0, trim_e[3], 1'b0, trim_e[2], 1'b0, trim_e[1], 1'b0, trim_e[0]};
      CDR_INTEGRAL: read_value = 32'(cdr_integral);
      PRBS_ERRORS: read_value = prbs_errors;
      RELOCKS: read_value = {16'd0, relock_count};
      PRBS_PATTERN: read_value = prbs_pattern;
      default: read_value = '0;
    endcase
  end

  assign prdata = psel ? read_value : 32'd0;

endmodule
