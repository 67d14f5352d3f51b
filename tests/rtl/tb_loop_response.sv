`timescale 1ns / 1ps

module tb_loop_response;

  localparam int AMPLITUDE = 7;  // impulse in TDC steps, the largest unsaturated
  localparam int LENGTH    = 48;

  logic        clk = 1'b0;
  logic        wdclk = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] tdc_q = 16'h00ff;
  logic [3:0]  ratio;
  logic [15:0] preset_khat;
  `include "logic_outputs.svh"

  // Direct mode closes the loop on the preset with no check or slide
  taimen_logic dut (.ckr(clk), .rst_n(rst_n), .wdclk(wdclk), .tdc_q(tdc_q), .count(10'd0),
                    .ratio(ratio), .mode(2'd2), .preset_valid(1'b1), .preset_coarse(6'd32),
                    .preset_fine(12'd2048), .preset_khat(preset_khat), .bias_pd(bias_pd),
                    .dco_en(dco_en), .coarse(coarse), .fine_th(fine_th), .fine_sub(fine_sub), .p(p),
                    .restart(restart), .cnt_en(cnt_en), .cnt_clr(cnt_clr), .locked(locked),
                    .ref_lost(ref_lost), .cal_fail(cal_fail), .check_failed(check_failed),
                    .state(state), .fine_code(fine_code), .khat(khat), .last_count(last_count));

  always #20 wdclk = !wdclk;
  always #5 clk = !clk;

  int    ratio_arg;
  int    khat_arg;
  string path;
  int    file;
  int    cycles;
  longint code_exact;

  initial begin
    if (!$value$plusargs("ratio=%d", ratio_arg) || !$value$plusargs("khat256=%d", khat_arg) ||
        !$value$plusargs("out=%s", path))
      $fatal(1, "tb_loop_response: +ratio, +khat256 and +out are required");
    ratio       = 4'(ratio_arg);
    preset_khat = 16'(khat_arg);
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "tb_loop_response: cannot write %s", path);

    #0.5 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    while (state != 4'd9 && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
    if (state != 4'd9)
      $fatal(1, "tb_loop_response: loop never closed");
    repeat (2) @(negedge clk);

    // Each value is the code that the next rising edge takes, at the
    // integrator's full precision. The first line is the baseline, and the
    // TDC takes the impulse at the edge after it, so the response lines
    // start at that edge.
    $fdisplay(file, "# ratio %0d khat256 %0d amplitude %0d kp %0d ki %0d", ratio_arg, khat_arg,
              AMPLITUDE, dut.kp, dut.ki);
    $fdisplay(file, "%0d", dut.filter.integrator);
    for (int sample = 0; sample <= LENGTH; sample++) begin
      code_exact = longint'(dut.filter.integrator)
                   + (dut.filter.step_negative ? -1 : 1) * (longint'(dut.filter.step) << 10);
      if (dut.sat_early || dut.sat_late || code_exact < 0 || code_exact > (31 <<< 18))
        $fatal(1, "tb_loop_response: code clamped or TDC saturated at sample %0d", sample);
      $fdisplay(file, "%0d", code_exact);
      tdc_q = (sample == 0) ? 16'((17'd1 << (8 + AMPLITUDE)) - 17'd1) : 16'h00ff;
      @(negedge clk);
    end
    $fclose(file);
    $display("PASS loop_response: %0d samples", LENGTH + 1);
    $finish;
  end
endmodule
