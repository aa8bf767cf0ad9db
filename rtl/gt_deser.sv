`timescale 1ps/1ps

// Collects four 8-bit beats of d and e at clk2g into 32-bit words, d[0] of the first beat in bit 0.
// The word register changes at the beat that completes a word, and the divided word clock rises two
// clk2g cycles later, so the word domain samples it with a full nanosecond either side.
module gt_deser (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [7:0]  d,
  input  logic [7:0]  e,
  output logic        word_clk,
  output logic [31:0] d_word,
  output logic [31:0] e_word
);

  logic [1:0]  beat;
  logic [23:0] d_shift, e_shift;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      beat <= '0;
      word_clk <= 1'b0;
      d_shift <= '0;
      e_shift <= '0;
      d_word <= '0;
      e_word <= '0;
    end else begin
      beat <= beat + 2'd1;
      word_clk <= (beat == 2'd1) || (beat == 2'd2);
      if (beat == 2'd3) begin
        d_word <= {d, d_shift};
        e_word <= {e, e_shift};
      end else begin
        d_shift <= {d, d_shift[23:8]};
        e_shift <= {e, e_shift[23:8]};
      end
    end
  end

endmodule
