// Divide-by-N model: fb rises every N = 8 + p clk edges; restart starts one count of N - k.
`timescale 1ns / 1fs

module divider_model #(
  parameter int  RESTART_DEPTH = 3,    // k, divider bench at every corner
  parameter real DELAY_NS      = 0.15  // clk to fb
) (
  input  logic       clk,
  input  logic [2:0] p,
  input  logic       restart,
  output logic       fb
);

  int   left;
  logic restart_seen;

  initial begin
    fb = 1'b0;
    left = 8;
    restart_seen = 1'b0;
  end

  // fb is high for one clk period. The first clk edge that samples restart
  // counts as one of the N - k.
  always @(posedge clk) begin
    if ($isunknown(p))
      $fatal(1, "divider_model: unknown ratio at %0t", $realtime);
    if (fb === 1'b1)
      fb <= #(DELAY_NS) 1'b0;
    if (restart === 1'b1 && !restart_seen) begin
      restart_seen = 1'b1;
      left = 8 + int'(p) - RESTART_DEPTH - 1;
    end else begin
      if (restart !== 1'b1)
        restart_seen = 1'b0;
      left--;
      if (left == 0) begin
        left = 8 + int'(p);
        fb <= #(DELAY_NS) 1'b1;
      end
    end
  end

endmodule
