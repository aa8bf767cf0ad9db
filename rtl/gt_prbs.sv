`timescale 1ps/1ps

// PRBS7 (x^7 + x^6 + 1) generator and self-synchronising checker, 32 bits a word clock. The checker
// predicts each bit from the seven received before it, so it follows any phase of the sequence, but
// that alone reads an all-zero stream as error-free. It therefore claims sync only over a window whose
// ones density is near 50 % with no mismatch, and counts every bit of a word as an error while out of
// sync and every bit of an all-zero or all-one word (PRBS7 never sends more than seven equal bits).
// In sync, a word with a mismatch is compared bit by bit against a reference that runs on from the
// last clean word, so a flipped bit counts once and not again in the two later predictions that use
// it.
module gt_prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] d_word,
  input  logic        loopback,
  input  logic        inject,
  input  logic        clear,
  input  logic [3:0]  window_log2,
  input  logic [3:0]  tolerance_shift,
  output logic [31:0] pattern,
  output logic        sync,
  output logic [31:0] errors
);

  // generator
  logic [6:0]  generator_history;
  logic [38:0] generator_bits;

  always_comb begin
    generator_bits = '0;
    generator_bits[6:0] = generator_history;
    for (int n = 7; n < 39; n++)
      generator_bits[n] = generator_bits[n - 6] ^ generator_bits[n - 7];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      generator_history <= 7'h7F;
      pattern <= '0;
    end else begin
      generator_history <= generator_bits[38:32];
      pattern <= generator_bits[38:7];
    end
  end

  // checker
  logic [31:0] received;
  logic [6:0]  received_history;
  logic [38:0] received_bits;
  logic [31:0] mismatch;
  logic [6:0]  reference_history;
  logic [38:0] reference_bits;
  logic [5:0]  bit_errors;
  logic [5:0]  mismatch_count, ones_count;
  logic [5:0]  word_errors;
  logic        constant_word;

  assign received = (loopback ? pattern : d_word) ^ {31'd0, inject};
  assign received_bits = {received, received_history};

  always_comb begin
    for (int n = 0; n < 32; n++)
      mismatch[n] = received_bits[n + 7] ^ received_bits[n + 1] ^ received_bits[n];
    mismatch_count = '0;
    ones_count = '0;
    for (int n = 0; n < 32; n++) begin
      mismatch_count = mismatch_count + 6'(mismatch[n]);
      ones_count = ones_count + 6'(received[n]);
    end
  end

  // reference
  always_comb begin
    reference_bits = '0;
    reference_bits[6:0] = reference_history;
    for (int n = 7; n < 39; n++)
      reference_bits[n] = reference_bits[n - 6] ^ reference_bits[n - 7];
    bit_errors = '0;
    for (int n = 0; n < 32; n++)
      bit_errors = bit_errors + 6'(received[n] ^ reference_bits[n + 7]);
  end

  assign constant_word = (received == 32'd0) || (received == 32'hFFFF_FFFF);
  assign word_errors = (constant_word || !sync) ? 6'd32 : (mismatch_count == 6'd0) ? 6'd0 : bit_errors;

  // sync windows
  logic [3:0]  window_shift;
  logic [7:0]  word_count;
  logic [13:0] window_ones;
  logic [13:0] window_mismatches;
  logic [13:0] window_bits, window_margin, ones_distance, next_ones;
  logic        density_ok;

  assign window_shift = (window_log2 > 4'd8) ? 4'd8 : window_log2;
  assign window_bits = 14'd32 << window_shift;
  assign window_margin = window_bits >> tolerance_shift;
  assign next_ones = window_ones + 14'(ones_count);
  assign ones_distance = ({next_ones, 1'b0} > {1'b0, window_bits})
                       ? 14'(({next_ones, 1'b0} - {1'b0, window_bits}) >> 1)
                       : 14'(({1'b0, window_bits} - {next_ones, 1'b0}) >> 1);
  assign density_ok = ones_distance <= window_margin;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      received_history <= '0;
      reference_history <= '0;
      word_count <= '0;
      window_ones <= '0;
      window_mismatches <= '0;
      sync <= 1'b0;
      errors <= '0;
    end else begin
      received_history <= received[31:25];
      // A clean word reseeds the reference, which also brings it back after a slipped bit.
      reference_history <= (sync && mismatch_count != 6'd0) ? reference_bits[38:32] : received[31:25];

      if (word_count == 8'((9'd1 << window_shift) - 9'd1)) begin
        word_count <= '0;
        window_ones <= '0;
        window_mismatches <= '0;
        sync <= density_ok && (window_mismatches + 14'(mismatch_count) == 14'd0 ||
                               (sync && window_mismatches + 14'(mismatch_count) <= (window_bits >> 3)));
      end else begin
        word_count <= word_count + 8'd1;
        window_ones <= next_ones;
        window_mismatches <= window_mismatches + 14'(mismatch_count);
      end

      if (clear)
        errors <= '0;
      else if (errors <= 32'hFFFF_FFFF - 32'd32)
        errors <= errors + 32'(word_errors);
      else
        errors <= 32'hFFFF_FFFF;
    end
  end

endmodule
