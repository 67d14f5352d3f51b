// Flash TDC model: q[i] is the reference as tap i saw it at fb's rising edge.
`timescale 1ns / 1fs

module tdc_model #(
  parameter real RESOLVE_NS = 0.3  // bits settle inside 0.41 ns at ss
) (
  input  logic        ref_clk,
  input  logic        fb,
  output logic [15:0] q
);

  real step_ns;
  real middle_ns;
  real last_rise;
  real last_fall;

  // Uniform taps: count 8 is centred on the fitted middle
  initial begin
    real step_ps;
    real middle_ps;

    if (!$value$plusargs("tdc_step_ps=%f", step_ps) || step_ps <= 0.0)
      $fatal(1, "tdc_model: +tdc_step_ps=S with S > 0 is required");
    if (!$value$plusargs("tdc_mid_ps=%f", middle_ps) || middle_ps <= 0.0)
      $fatal(1, "tdc_model: +tdc_mid_ps=M with M > 0 is required");
    step_ns   = step_ps * 1e-3;
    middle_ns = middle_ps * 1e-3;
    last_rise = -1.0e9;
    last_fall = -1.0e9 + 1.0;
    q = 16'h00ff;
  end

  always @(posedge ref_clk) last_rise = $realtime;
  always @(negedge ref_clk) last_fall = $realtime;

  // Tap i delays the reference by middle + (i - 7.5) steps. A tap whose
  // delayed copy has already fallen reads low, as the lines do when the
  // falling edge is inside them.
  always @(posedge fb) begin
    logic [15:0] word;
    real         seen;

    for (int i = 0; i < 16; i++) begin
      seen = $realtime - (middle_ns + (i - 7.5) * step_ns);
      if (last_fall > last_rise)
        word[i] = seen >= last_rise && seen < last_fall;
      else
        word[i] = seen >= last_rise;
    end
    q <= #(RESOLVE_NS) word;
  end

endmodule
