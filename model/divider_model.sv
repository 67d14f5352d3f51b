// Divide-by-N model: fb rises every N = 8 + p clk edges; restart starts one count of N - k.
`timescale 1ns / 1fs

module divider_model (
  input  logic       clk,
  input  logic [2:0] p,
  input  logic       restart,
  output logic       fb
);

  int   depth;        // k
  real  delay_ns;     // clk rising edge to fb rising edge
  int   left;
  logic restart_seen;

  initial begin
    real delay_ps;

    if (!$value$plusargs("divider_k=%d", depth) || depth < 0 || depth > 7)
      $fatal(1, "divider_model: +divider_k=K with K from 0 to 7 is required");
    if (!$value$plusargs("divider_delay_ps=%f", delay_ps) || delay_ps < 0.0)
      $fatal(1, "divider_model: +divider_delay_ps=D is required");
    delay_ns = delay_ps * 1e-3;
    fb = 1'b0;
    left = 8;
    restart_seen = 1'b0;
  end

  // fb is high for one clk period. The first clk edge that samples restart
  // counts as one of the N - k.
  always @(posedge clk) begin
    if ((^p) === 1'bx)
      $fatal(1, "divider_model: unknown ratio at %0t", $realtime);
    if (fb === 1'b1)
      fb <= #(delay_ns) 1'b0;
    if (restart === 1'b1 && !restart_seen) begin
      restart_seen = 1'b1;
      left = 8 + int'(p) - depth - 1;
    end else begin
      if (restart !== 1'b1)
        restart_seen = 1'b0;
      left--;
      if (left <= 0) begin
        left = 8 + int'(p);
        fb <= #(delay_ns) 1'b1;
      end
    end
  end

endmodule
