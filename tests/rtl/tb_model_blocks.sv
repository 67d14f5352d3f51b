`timescale 1ns / 1fs

module tb_model_blocks;
  `include "checks.svh"

  localparam real STEP_NS   = 0.025;
  localparam real MIDDLE_NS = 0.25;

  // TDC, thresholds MIDDLE + (i - 7.5) STEP from the file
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

  // DIVIDER, RETIMER, COUNTER AND WATCHDOG DIVIDER
  logic       clk = 1'b0;
  logic [2:0] p = 3'd4;
  logic       restart = 1'b0;
  logic       fb_div;
  logic       ckr;
  logic       wdclk;
  logic       cnt_en = 1'b0;
  logic       cnt_clr = 1'b1;
  logic [9:0] count;
  int         edges = 0;
  int         fb_edges [$];
  int         wd_edges [$];
  real        fb_times [$];
  real        clk_times [$];
  real        ckr_time;
  real        reference_time;

  divider_model divider (.clk(clk), .p(p), .restart(restart), .fb(fb_div));
  retimer_model retimer (.ref_clk(ref_clk), .clk(clk), .ckr(ckr));
  counter_model counter (.clk(clk), .en(cnt_en), .clr(cnt_clr), .q(count));
  watchdog_divider_model watchdog_divider (.fb(fb_div), .wdclk(wdclk));

  always @(posedge clk) begin
    edges++;
    clk_times.push_back($realtime);
  end
  always @(posedge fb_div) begin
    fb_edges.push_back(edges);
    fb_times.push_back($realtime);
  end
  always @(posedge wdclk) wd_edges.push_back(fb_edges.size());
  always @(posedge ckr) ckr_time = $realtime;

  task automatic clock(input int cycles, input real period = 0.8334);
    repeat (cycles) begin
      #(period / 2) clk = 1'b1;
      #(period / 2) clk = 1'b0;
    end
  endtask

  // DCO
  logic        dco_clk;
  logic [5:0]  coarse = 6'd17;
  logic [30:0] fine_th = '0;
  logic [2:0]  fine_sub = '0;
  real         rises [$];

  dco_model dco (.enable(1'b1), .coarse(coarse), .fine_th(fine_th), .fine_sub(fine_sub), .clk(dco_clk));
  always @(posedge dco_clk) rises.push_back($realtime);

  function automatic real mean_period(input int skip);
    return (rises[rises.size() - 1] - rises[skip]) / (rises.size() - 1 - skip);
  endfunction

  int  ones;
  real period;
  real expected;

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
    // falling reference edge inside the taps: q[0] low and q[15] high
    sample_at(1.0 + MIDDLE_NS + 0.1 * STEP_NS, 1.0);
    `CHECK(q[0] == 1'b0 && q[15] == 1'b1 && q[7:0] == '0, $sformatf("q %b with the falling edge inside", q))
    // far past the falling edge: all zeros
    sample_at(3.0, 1.0);
    `CHECK(q == '0, $sformatf("q %b long after the falling edge", q))

    // DIVIDER: N = 12, then restart gives one count of N - 3
    clock(60);
    `CHECK(fb_edges.size() >= 4, "fewer than four fb edges")
    for (int i = 1; i < fb_edges.size(); i++)
      `CHECK(fb_edges[i] - fb_edges[i - 1] == 12,
             $sformatf("fb period of %0d clk edges", fb_edges[i] - fb_edges[i - 1]))
    // fb follows the launching clk edge by the divider's delay, 0.16 ns
    `CHECK(fb_times[1] - clk_times[fb_edges[1] - 1] > 0.159 && fb_times[1] - clk_times[fb_edges[1] - 1] < 0.161,
           $sformatf("fb %.4f ns after its clk edge", fb_times[1] - clk_times[fb_edges[1] - 1]))
    // wdclk rises once every four fb edges
    for (int i = 1; i < wd_edges.size(); i++)
      `CHECK(wd_edges[i] - wd_edges[i - 1] == 4, "wdclk is not fb/4")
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
    clock(30);
    `CHECK(fb_edges.size() >= 2, "fewer than two fb edges after restart")
    if (fb_edges.size() >= 2)
      `CHECK(fb_edges[0] == 9 && fb_edges[1] == 21,
             $sformatf("after restart fb at clk edges %0d and %0d, expected 9 and 21", fb_edges[0],
                       fb_edges[1]))

    // RETIMER: the first falling clk edge after the reference edge samples it,
    // and ckr follows two rising edges later plus 0.1 ns
    ref_clk = 1'b0;
    #0.3;
    reference_time = $realtime;
    ref_clk = 1'b1;
    clock(6);
    `CHECK(ckr === 1'b1 && ckr_time - reference_time > 0.8334 + 1.5 * 0.8334 + 0.09 &&
           ckr_time - reference_time < 0.8334 + 1.5 * 0.8334 + 0.11,
           $sformatf("ckr %.3f ns after the reference edge, expected 2.184", ckr_time - reference_time))

    // COUNTER: rising edges inside the window, then a wrap past 1023
    cnt_clr = 1'b0;
    #0.1 cnt_en = 1'b1;
    clock(100);
    cnt_en = 1'b0;
    clock(3);
    `CHECK(count == 10'd100, $sformatf("100 edges counted %0d", count))
    cnt_en = 1'b1;
    clock(1000);
    cnt_en = 1'b0;
    clock(3);
    `CHECK(count == 10'(1100), $sformatf("1100 edges counted %0d, not 1100 - 1024", count))
    cnt_clr = 1'b1;
    #0.1;
    `CHECK(count == '0, "clr does not clear")

    // DCO: the table's frequency, its interpolation over fine_sub and the lag
    // The table holds 1 GHz + 1 MHz x.
    for (int code = 15; code <= 20; code += 5) begin
      fine_th = 31'((32'd1 << code) - 1);
      fine_sub = 3'd4;
      rises.delete();
      #30;
      period = mean_period(15);
      expected = 1.0 / (1.0 + 1e-3 * (16 * 17 + code + 0.5));
      `CHECK(period > 0.9999 * expected && period < 1.0001 * expected,
             $sformatf("code %0d.5: period %.6f ns, expected %.6f", code, period, expected))
    end
    // a 100-unit step: with tau = 1 ns the first periods are still slow
    coarse = 6'd23;
    rises.delete();
    #3;
    period = (rises[2] - rises[1]);
    expected = 1.0 / (1.0 + 1e-3 * (16 * 23 + 20.5));
    `CHECK(period > 1.01 * expected, $sformatf("no lag: period %.5f against %.5f", period, expected))
    #20;
    rises.delete();
    #10;
    period = mean_period(1);
    `CHECK(period > 0.9999 * expected && period < 1.0001 * expected,
           $sformatf("after the lag: period %.6f ns, expected %.6f", period, expected))

    `FINISH("model_blocks")
  end
endmodule
