// Retimer model: ckr follows the reference through one falling-edge and two rising-edge flops on clk.
`timescale 1ns / 1fs

module retimer_model (
  input  logic ref_clk,
  input  logic clk,
  output logic ckr
);

  real  delay_ns;     // clk edge to ckr
  logic first;
  logic second;

  initial begin
    real delay_ps;

    if (!$value$plusargs("retimer_delay_ps=%f", delay_ps) || delay_ps < 0.0)
      $fatal(1, "retimer_model: +retimer_delay_ps=D is required");
    delay_ns = delay_ps * 1e-3;
    first  = 1'b0;
    second = 1'b0;
    ckr    = 1'b0;
  end

  always @(negedge clk) first <= ref_clk;

  always @(posedge clk) begin
    second <= first;
    ckr    <= #(delay_ns) second;
  end

endmodule
