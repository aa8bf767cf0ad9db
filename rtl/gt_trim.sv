`timescale 1ps/1ps

// Foreground trim of the four data and four error slicers at once, with cal asserted. Each slicer's
// ones density is measured at trim -63 and +63 first, which tells whether its offset lies inside the
// range and which way the trim moves it; then seven bisection steps close in on the 50 % crossing and
// the end nearer to 50 % is kept. A slicer whose density does not cross 50 % over the range is flagged
// and keeps the end nearer to 50 %, but is never reported as trimmed.
module gt_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [31:0] d_word,
  input  logic [31:0] e_word,
  input  logic [3:0]  window_log2,
  input  logic [3:0]  settle_words,
  output logic [6:0]  trim_d [4],
  output logic [6:0]  trim_e [4],
  output logic        busy,
  output logic        done,
  output logic [7:0]  out_of_range
);

  localparam int STEPS = 9;

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, DECIDE} phase_t;
  phase_t phase;

  logic [3:0]  step;
  logic [3:0]  settle_count;
  logic [7:0]  word_count;
  logic [11:0] ones [8];
  logic [11:0] ones_low [8];
  logic [11:0] ones_high [8];
  logic signed [6:0] low [8];
  logic signed [6:0] high [8];
  logic signed [6:0] code [8];
  logic [3:0]  way_ones [8];
  logic [3:0]  window_shift;
  logic [12:0] samples;
  logic [7:0]  window_words;

  assign window_shift = (window_log2 > 4'd8) ? 4'd8 : window_log2;
  assign window_words = 8'((9'd1 << window_shift) - 9'd1);
  assign samples = 13'd8 << window_shift;

  // ones of each slicer in one word
  always_comb begin
    for (int slicer = 0; slicer < 8; slicer++) begin
      way_ones[slicer] = '0;
      for (int bit_index = 0; bit_index < 8; bit_index++) begin
        if (slicer < 4)
          way_ones[slicer] = way_ones[slicer] + 4'(d_word[4 * bit_index + slicer]);
        else
          way_ones[slicer] = way_ones[slicer] + 4'(e_word[4 * bit_index + slicer - 4]);
      end
    end
  end

  function automatic logic above_half(input logic [11:0] count, input logic [12:0] total);
    return {count, 1'b0} > total;
  endfunction

  function automatic logic [12:0] distance(input logic [11:0] count, input logic [12:0] total);
    logic [13:0] difference;
    difference = {1'b0, count, 1'b0} - {1'b0, total};
    return difference[13] ? 13'(-difference) : difference[12:0];
  endfunction

  function automatic logic [6:0] sign_magnitude(input logic signed [6:0] value);
    return (value < 0) ? {1'b1, 6'(-value)} : {1'b0, 6'(value)};
  endfunction

  // Each slicer has one comparison of distances and one midpoint adder, because the end test, the
  // bisection and the final choice fall in different steps.
  logic        same_side [8];
  logic        near_first [8];
  logic [6:0]  midpoint [8];
  logic [11:0] first_count [8];
  logic [11:0] second_count [8];
  logic signed [6:0] midpoint_left [8];
  logic signed [6:0] midpoint_right [8];

  always_comb begin
    for (int slicer = 0; slicer < 8; slicer++) begin
      same_side[slicer] = above_half(ones[slicer], samples) == above_half(ones_low[slicer], samples);
      if (step == 4'(STEPS - 1) && same_side[slicer]) begin
        first_count[slicer] = ones[slicer];
        second_count[slicer] = ones_high[slicer];
      end else begin
        first_count[slicer] = ones_low[slicer];
        second_count[slicer] = ones[slicer];
      end
      near_first[slicer] = distance(first_count[slicer], samples) <= distance(second_count[slicer], samples);
      midpoint_left[slicer] = (step >= 4'd2 && same_side[slicer]) ? code[slicer] : low[slicer];
      midpoint_right[slicer] = (step >= 4'd2 && !same_side[slicer]) ? code[slicer] : high[slicer];
      midpoint[slicer] = 7'((8'(midpoint_left[slicer]) + 8'(midpoint_right[slicer])) >>> 1);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      step <= '0;
      settle_count <= '0;
      word_count <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      out_of_range <= '0;
      for (int slicer = 0; slicer < 8; slicer++) begin
        ones[slicer] <= '0;
        ones_low[slicer] <= '0;
        ones_high[slicer] <= '0;
        low[slicer] <= -7'sd63;
        high[slicer] <= 7'sd63;
        code[slicer] <= '0;
      end
    end else begin
      // a start begins a new search from any phase
      if (start) begin
        phase <= SETTLE;
        step <= '0;
        settle_count <= '0;
        busy <= 1'b1;
        done <= 1'b0;
        out_of_range <= '0;
        for (int slicer = 0; slicer < 8; slicer++) begin
          low[slicer] <= -7'sd63;
          high[slicer] <= 7'sd63;
          code[slicer] <= -7'sd63;
        end
      end else case (phase)
        IDLE: ;

        SETTLE: begin
          settle_count <= settle_count + 4'd1;
          if (settle_count >= settle_words) begin
            phase <= MEASURE;
            word_count <= '0;
            for (int slicer = 0; slicer < 8; slicer++)
              ones[slicer] <= '0;
          end
        end

        MEASURE: begin
          word_count <= word_count + 8'd1;
          for (int slicer = 0; slicer < 8; slicer++)
            ones[slicer] <= ones[slicer] + 12'(way_ones[slicer]);
          if (word_count == window_words)
            phase <= DECIDE;
        end

        DECIDE: begin
          for (int slicer = 0; slicer < 8; slicer++) begin
            if (step == 4'd0) begin
              ones_low[slicer] <= ones[slicer];
              code[slicer] <= 7'sd63;
            end else if (step == 4'd1) begin
              ones_high[slicer] <= ones[slicer];
              if (same_side[slicer]) begin
                out_of_range[slicer] <= 1'b1;
                code[slicer] <= near_first[slicer] ? low[slicer] : high[slicer];
              end else begin
                code[slicer] <= midpoint[slicer];
              end
            end else if (!out_of_range[slicer]) begin
              // keep the crossing between low and high, then bisect or make the final choice of the
              // end nearer to 50 %
              if (same_side[slicer]) begin
                low[slicer] <= code[slicer];
                ones_low[slicer] <= ones[slicer];
              end else begin
                high[slicer] <= code[slicer];
                ones_high[slicer] <= ones[slicer];
              end
              if (step != 4'(STEPS - 1))
                code[slicer] <= midpoint[slicer];
              else if (same_side[slicer])
                code[slicer] <= near_first[slicer] ? code[slicer] : high[slicer];
              else
                code[slicer] <= near_first[slicer] ? low[slicer] : code[slicer];
            end
          end

          if (step == 4'(STEPS - 1)) begin
            phase <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            phase <= SETTLE;
            settle_count <= '0;
            step <= step + 4'd1;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

  always_comb begin
    for (int way = 0; way < 4; way++) begin
      trim_d[way] = sign_magnitude(code[way]);
      trim_e[way] = sign_magnitude(code[way + 4]);
    end
  end

endmodule
