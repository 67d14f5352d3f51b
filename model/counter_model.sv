// Edge counter model: a 10-bit count of DCO edges that wraps, gated by en and cleared by clr.
`timescale 1ns / 1fs

module counter_model (
  input  logic       clk,
  input  logic       en,
  input  logic       clr,
  output logic [9:0] q
);

  logic en_retimed;

  initial begin
    en_retimed = 1'b0;
    q = '0;
  end

  // en is retimed on the rising edge of clk, so the count is the number of
  // rising edges inside the window.
  always @(posedge clk) en_retimed <= en;

  always @(posedge clk or posedge clr) begin
    if (clr === 1'b1)
      q <= '0;
    else if (en_retimed === 1'b1)
      q <= q + 10'd1;
  end

endmodule
