`timescale 1ps/1ps

// Bring-up sequencer: trim with cal asserted, then CDR, tap and level adapting until the lock check
// passes, then the assist, then monitoring. Lock is judged over windows of words and needs the ones
// density of every way near 50 %, a minimum vote count and weighted UP/DN votes in balance, so a dead
// data path never reads as locked. Every wait has its own time-out, a fail state holds a status code
// until restart, and a loss of lock while monitoring starts a new acquisition.
module gt_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        restart,
  input  logic [31:0] d_word,
  input  logic [5:0]  up_count,
  input  logic [5:0]  dn_count,
  input  logic [3:0]  pd_up_weight,
  input  logic [3:0]  pd_dn_weight,
  input  logic        trim_busy,
  input  logic        trim_done,
  input  logic [7:0]  trim_out_of_range,
  input  logic        assist_allowed,
  input  logic [3:0]  window_log2,
  input  logic [3:0]  density_shift,
  input  logic [3:0]  vote_shift,
  input  logic [3:0]  balance_shift,
  input  logic [3:0]  lock_windows,
  input  logic [3:0]  loss_windows,
  input  logic [15:0] trim_timeout,
  input  logic [15:0] acquire_timeout,
  input  logic [15:0] assist_timeout,
  output logic        cal,
  output logic        trim_start,
  output logic        cdr_enable,
  output logic        cdr_clear,
  output logic        adapt_enable,
  output logic        adapt_load,
  output logic        assist_en,
  output logic        locked,
  output logic [3:0]  state_code,
  output logic [3:0]  fail_code,
  output logic [15:0] relock_count,
  output logic        window_good,
  output logic [2:0]  window_faults
);

  typedef enum logic [3:0] {
    IDLE = 4'd0, TRIM = 4'd1, ACQUIRE = 4'd2, ASSIST = 4'd3, LOCKED = 4'd4, FAILED = 4'd15
  } state_t;

  localparam logic [3:0] FAIL_NONE = 4'd0;
  localparam logic [3:0] FAIL_TRIM_RANGE = 4'd1;
  localparam logic [3:0] FAIL_TRIM_TIMEOUT = 4'd2;
  localparam logic [3:0] FAIL_DENSITY = 4'd3;
  localparam logic [3:0] FAIL_VOTES = 4'd4;
  localparam logic [3:0] FAIL_BALANCE = 4'd5;
  localparam logic [3:0] FAIL_SHORT_RUN = 4'd6;
  localparam logic [3:0] FAIL_NO_WINDOW = 4'd7;

  state_t state;
  logic [15:0] timer, acquire_timer;

  // lock check windows
  logic [3:0]  window_shift;
  logic [7:0]  word_count;
  logic [3:0]  way_ones [4];
  logic [11:0] ones [4];
  logic [11:0] ones_next [4];
  logic [13:0] votes, votes_next;
  logic signed [17:0] balance, balance_next;
  logic [17:0] weight_total, weight_total_next;
  logic [11:0] way_samples, density_margin;
  logic [13:0] vote_minimum;
  logic        window_end;
  logic        density_ok, votes_ok, balance_ok;
  logic [17:0] balance_magnitude;
  logic [9:0]  up_weighted, dn_weighted;
  logic        window_seen;

  assign window_shift = (window_log2 > 4'd8) ? 4'd8 : window_log2;
  assign window_end = word_count == 8'((9'd1 << window_shift) - 9'd1);
  assign way_samples = 12'd8 << window_shift;
  assign density_margin = way_samples >> density_shift;
  assign vote_minimum = 14'(14'd32 << window_shift) >> vote_shift;

  always_comb begin
    for (int way = 0; way < 4; way++) begin
      way_ones[way] = '0;
      for (int bit_index = 0; bit_index < 8; bit_index++)
        way_ones[way] = way_ones[way] + 4'(d_word[4 * bit_index + way]);
      ones_next[way] = ones[way] + 12'(way_ones[way]);
    end
  end

  assign votes_next = votes + 14'(up_count) + 14'(dn_count);
  assign up_weighted = pd_up_weight * up_count;
  assign dn_weighted = pd_dn_weight * dn_count;
  assign balance_next = balance + signed'(18'(up_weighted)) - signed'(18'(dn_weighted));
  assign weight_total_next = weight_total + 18'(up_weighted) + 18'(dn_weighted);
  assign balance_magnitude = balance_next[17] ? 18'(-balance_next) : 18'(balance_next);

  always_comb begin
    density_ok = 1'b1;
    for (int way = 0; way < 4; way++) begin
      if ({ones_next[way], 1'b0} > {1'b0, way_samples} + {density_margin, 1'b0} ||
          {ones_next[way], 1'b0} + {density_margin, 1'b0} < {1'b0, way_samples})
        density_ok = 1'b0;
    end
  end

  assign votes_ok = votes_next >= vote_minimum;
  assign balance_ok = balance_magnitude <= (weight_total_next >> balance_shift);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_count <= '0;
      votes <= '0;
      balance <= '0;
      weight_total <= '0;
      window_good <= 1'b0;
      window_faults <= '0;
      window_seen <= 1'b0;
      for (int way = 0; way < 4; way++)
        ones[way] <= '0;
    end else if (state == IDLE || state == TRIM) begin
      // The windows wait for acquisition. Words taken under trim have cal set and would be judged as
      // a dead data path.
      word_count <= '0;
      votes <= '0;
      balance <= '0;
      weight_total <= '0;
      window_good <= 1'b0;
      window_faults <= '0;
      window_seen <= 1'b0;
      for (int way = 0; way < 4; way++)
        ones[way] <= '0;
    end else begin
      window_seen <= 1'b0;
      if (window_end) begin
        word_count <= '0;
        votes <= '0;
        balance <= '0;
        weight_total <= '0;
        for (int way = 0; way < 4; way++)
          ones[way] <= '0;
        window_good <= density_ok && votes_ok && balance_ok;
        window_faults <= {!balance_ok, !votes_ok, !density_ok};
        window_seen <= 1'b1;
      end else begin
        word_count <= word_count + 8'd1;
        votes <= votes_next;
        balance <= balance_next;
        weight_total <= weight_total_next;
        for (int way = 0; way < 4; way++)
          ones[way] <= ones_next[way];
      end
    end
  end

  // sequence
  logic [3:0] good_run, bad_run;
  logic [3:0] last_fault;
  // set once a window has ended in the present acquisition
  logic       acquire_window_seen;
  logic       density_fault, votes_fault, balance_fault;

  assign density_fault = window_faults[0];
  assign votes_fault = window_faults[1];
  assign balance_fault = window_faults[2];

  always_comb begin
    if (!acquire_window_seen)
      last_fault = FAIL_NO_WINDOW;
    else if (density_fault)
      last_fault = FAIL_DENSITY;
    else if (votes_fault)
      last_fault = FAIL_VOTES;
    else if (balance_fault)
      last_fault = FAIL_BALANCE;
    else
      last_fault = FAIL_SHORT_RUN;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      acquire_timer <= '0;
      fail_code <= FAIL_NONE;
      relock_count <= '0;
      good_run <= '0;
      bad_run <= '0;
      acquire_window_seen <= 1'b0;
      trim_start <= 1'b0;
      cdr_clear <= 1'b0;
      adapt_load <= 1'b0;
    end else begin
      trim_start <= 1'b0;
      cdr_clear <= 1'b0;
      adapt_load <= 1'b0;
      timer <= (timer == 16'hFFFF) ? timer : timer + 16'd1;
      acquire_timer <= (acquire_timer == 16'hFFFF) ? acquire_timer : acquire_timer + 16'd1;

      if (window_seen) begin
        good_run <= window_good ? ((good_run == 4'hF) ? good_run : good_run + 4'd1) : 4'd0;
        bad_run <= window_good ? 4'd0 : ((bad_run == 4'hF) ? bad_run : bad_run + 4'd1);
        acquire_window_seen <= 1'b1;
      end

      if (restart) begin
        state <= IDLE;
        fail_code <= FAIL_NONE;
        relock_count <= '0;
        timer <= '0;
      end else begin
        case (state)
          IDLE: begin
            timer <= '0;
            if (enable) begin
              state <= TRIM;
              trim_start <= 1'b1;
            end
          end

          TRIM: begin
            if (trim_done && !trim_busy && !trim_start) begin
              if (trim_out_of_range != 8'd0) begin
                state <= FAILED;
                fail_code <= FAIL_TRIM_RANGE;
              end else begin
                state <= ACQUIRE;
                cdr_clear <= 1'b1;
                adapt_load <= 1'b1;
                good_run <= '0;
                acquire_timer <= '0;
                acquire_window_seen <= 1'b0;
              end
            end else if (timer >= trim_timeout) begin
              state <= FAILED;
              fail_code <= FAIL_TRIM_TIMEOUT;
            end
          end

          ACQUIRE: begin
            if (window_seen && window_good && good_run + 4'd1 >= lock_windows) begin
              if (assist_allowed)
                state <= ASSIST;
              else
                state <= LOCKED;
              bad_run <= '0;
              timer <= '0;
            end else if (acquire_timer >= acquire_timeout) begin
              state <= FAILED;
              fail_code <= last_fault;
            end
          end

          // a bad window here goes back to acquisition, whose time-out and window record carry on
          ASSIST: begin
            if (window_seen && !window_good) begin
              state <= ACQUIRE;
              relock_count <= (relock_count == 16'hFFFF) ? relock_count : relock_count + 16'd1;
              good_run <= '0;
            end else if (timer >= assist_timeout) begin
              state <= LOCKED;
              bad_run <= '0;
            end
          end

          LOCKED: begin
            if (window_seen && !window_good && bad_run + 4'd1 >= loss_windows) begin
              state <= ACQUIRE;
              relock_count <= (relock_count == 16'hFFFF) ? relock_count : relock_count + 16'd1;
              good_run <= '0;
              acquire_timer <= '0;
              acquire_window_seen <= 1'b0;
            end
          end

          FAILED: timer <= '0;

          default: state <= IDLE;
        endcase
      end
    end
  end

  assign cal = state == TRIM;
  assign cdr_enable = state == ACQUIRE || state == ASSIST || state == LOCKED;
  assign adapt_enable = cdr_enable;
  assign assist_en = (state == ASSIST || state == LOCKED) && assist_allowed;
  assign locked = state == LOCKED;
  assign state_code = state;

endmodule
