// Retimer model: ckr follows the reference through one falling-edge and two rising-edge flops on clk.
`timescale 1ns / 1fs

module retimer_model #(
  parameter real DELAY_NS = 0.1  // clk to ckr
) (
  input  logic ref_clk,
  input  logic clk,
  output logic ckr
);

  logic first;
  logic second;

  initial begin
    first  = 1'b0;
    second = 1'b0;
    ckr    = 1'b0;
  end

  always @(negedge clk) first <= ref_clk;

  always @(posedge clk) begin
    second <= first;
    ckr    <= #(DELAY_NS) second;
  end

endmodule
