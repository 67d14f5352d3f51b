`timescale 1ns / 1fs

module tb_model_blocks;
  `include "checks.svh"

  localparam real STEP_NS   = 0.025;
  localparam real MIDDLE_NS = 0.25;

  // TDC
  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic [15:0] q;

  tdc_model tdc (.ref_clk(ref_clk), .fb(fb), .q(q));

  task automatic sample_at(input real delay_ns, input real high_ns);
    ref_clk = 1'b1;
    if (delay_ns < high_ns) begin
      #(delay_ns) fb = 1'b1;
      #(high_ns - delay_ns) ref_clk = 1'b0;
    end else begin
      #(high_ns) ref_clk = 1'b0;
      #(delay_ns - high_ns) fb = 1'b1;
    end
    #1 fb = 1'b0;
    #8;
  endtask

  // DIVIDER AND RETIMER
  logic       clk = 1'b0;
  logic [2:0] p = 3'd4;
  logic       restart = 1'b0;
  logic       fb_div;
  logic       ckr;
  int         edges = 0;
  real        fb_times [$];
  int         fb_edges [$];
  real        ckr_time;
  real        reference_time;

  divider_model divider (.clk(clk), .p(p), .restart(restart), .fb(fb_div));
  retimer_model retimer (.ref_clk(ref_clk), .clk(clk), .ckr(ckr));

  always @(posedge clk) edges++;
  always @(posedge fb_div) begin
    fb_times.push_back($realtime);
    fb_edges.push_back(edges);
  end
  always @(posedge ckr) ckr_time = $realtime;

  // DCO
  logic        dco_clk;
  logic [30:0] fine_th = '0;
  logic        dco_enable = 1'b0;
  real         rises [$];

  dco_model dco (.enable(dco_enable), .coarse(6'd17), .fine_th(fine_th), .clk(dco_clk));
  always @(posedge dco_clk) rises.push_back($realtime);

  int  ones;
  real period;

  initial begin
    // TDC: ones = 8 + k for fb k steps late, saturated outside
    #20;
    for (int k = -9; k <= 9; k++) begin
      sample_at(MIDDLE_NS + k * STEP_NS + 0.3 * STEP_NS, 5.0);
      ones = $countones(q);
      `CHECK(ones == (k < -8 ? 0 : (k > 8 ? 16 : 8 + k)),
             $sformatf("fb %0d steps late: %0d ones", k, ones))
      `CHECK(q == 16'((32'd1 << ones) - 1), $sformatf("q %b is not a thermometer from q[0]", q))
    end
    // falling reference edge inside the taps: leading zeros, as the lines give
    sample_at(1.0 + MIDDLE_NS + 0.1 * STEP_NS, 1.0);
    `CHECK(q[0] == 1'b0 && q[15:8] != '0, $sformatf("q %b with the falling edge inside", q))

    // DIVIDER: N = 12, then restart gives one count of N - 3
    repeat (60) begin
      #0.4167 clk = 1'b1;
      #0.4167 clk = 1'b0;
    end
    `CHECK(fb_edges.size() >= 4, "fewer than four fb edges")
    for (int i = 1; i < fb_edges.size(); i++)
      `CHECK(fb_edges[i] - fb_edges[i - 1] == 12,
             $sformatf("fb period of %0d clk edges", fb_edges[i] - fb_edges[i - 1]))
    fb_edges.delete();
    restart = 1'b1;
    #0.2;
    edges = 0;
    repeat (4) begin
      #0.2167 clk = 1'b1;
      #0.4167 clk = 1'b0;
      #0.2;
    end
    restart = 1'b0;
    repeat (30) begin
      #0.4167 clk = 1'b1;
      #0.4167 clk = 1'b0;
    end
    `CHECK(fb_edges.size() >= 2, "fewer than two fb edges after restart")
    if (fb_edges.size() >= 2)
      `CHECK(fb_edges[0] == 9 && fb_edges[1] == 21,
             $sformatf("after restart fb at clk edges %0d and %0d, expected 9 and 21", fb_edges[0],
                       fb_edges[1]))

    // RETIMER: the first falling clk edge after the reference edge samples it, and
    // ckr follows two rising edges later plus 0.1 ns
    ref_clk = 1'b0;
    #0.3;
    reference_time = $realtime;
    ref_clk = 1'b1;
    repeat (6) begin
      #0.4167 clk = 1'b1;
      #0.4167 clk = 1'b0;
    end
    `CHECK(ckr === 1'b1 && ckr_time - reference_time > 0.8334 + 1.5 * 0.8334 + 0.09 &&
           ckr_time - reference_time < 0.8334 + 1.5 * 0.8334 + 0.11,
           $sformatf("ckr %.3f ns after the reference edge, expected 2.184", ckr_time - reference_time))

    // DCO: the table's frequency at each code
    for (int code = 15; code <= 20; code += 5) begin
      fine_th = 31'((32'd1 << code) - 1);
      dco_enable = 1'b1;
      rises.delete();
      #20;
      period = (rises[rises.size() - 1] - rises[1]) / (rises.size() - 2);
      `CHECK(period > 0.999 / (1.2 + 0.002 * (code - 18)) && period < 1.001 / (1.2 + 0.002 * (code - 18)),
             $sformatf("code %0d: period %.5f ns", code, period))
    end

    `FINISH("model_blocks")
  end
endmodule
