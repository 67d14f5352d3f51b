// Reset test of taimen_logic: every output bit must be known in and after reset.
`timescale 1ns / 1ps

module tb_logic_reset;

  logic        ckr = 1'b0;
  logic        wdclk = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] tdc_q = 'x;
  logic [9:0]  count = 'x;
  logic [3:0]  ratio = 4'd12;
  logic [1:0]  mode = 2'd0;
  logic        preset_valid = 1'b1;
  logic [5:0]  preset_coarse = 6'd20;
  logic [11:0] preset_fine = 12'd2100;
  logic [15:0] preset_khat = 16'd1640;

  logic [30:0] fine_th;
  logic [5:0]  coarse;
  logic [2:0]  fine_sub;
  logic [2:0]  p;
  logic        bias_pd;
  logic        dco_en;
  logic        restart;
  logic        cnt_en;
  logic        cnt_clr;
  logic        locked;
  logic        ref_lost;
  logic        cal_fail;
  logic        check_failed;
  logic [3:0]  state;
  logic [11:0] fine_code;
  logic [15:0] khat;
  logic [10:0] last_count;

  taimen_logic dut (
    .ckr (ckr), .rst_n (rst_n), .wdclk (wdclk), .tdc_q (tdc_q), .count (count), .ratio (ratio),
    .mode (mode), .preset_valid (preset_valid), .preset_coarse (preset_coarse),
    .preset_fine (preset_fine), .preset_khat (preset_khat), .bias_pd (bias_pd), .dco_en (dco_en),
    .coarse (coarse), .fine_th (fine_th), .fine_sub (fine_sub), .p (p), .restart (restart),
    .cnt_en (cnt_en), .cnt_clr (cnt_clr), .locked (locked), .ref_lost (ref_lost),
    .cal_fail (cal_fail), .check_failed (check_failed), .state (state), .fine_code (fine_code),
    .khat (khat), .last_count (last_count)
  );

  always #5 ckr = !ckr;
  always #20 wdclk = !wdclk;

  // Icarus 13 reports any concatenation as unknown in $isunknown, so each
  // bit is tested on its own.
  logic [139:0] outputs;
  int           worst;
  int           checks;

  assign outputs = {fine_th, coarse, fine_sub, p, bias_pd, dco_en, restart, cnt_en, cnt_clr, locked,
                    ref_lost, cal_fail, check_failed, state, fine_code, khat, last_count};

  task automatic check_known(input string moment);
    int unknown = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown++;
    if (unknown > 0)
      $display("unknown output bits %0d %s at %0t", unknown, moment, $time);
    if (unknown > worst)
      worst = unknown;
    checks++;
  endtask

  // In reset with the TDC word and the count unknown, then out of reset with
  // them known; a preset that is not valid leaves its fields unknown.
  task automatic reset_run(input logic valid);
    preset_valid = valid;
    if (!valid) begin
      preset_coarse = 'x;
      preset_fine   = 'x;
      preset_khat   = 'x;
    end
    tdc_q = 'x;
    count = 'x;
    #1 rst_n = 1'b0;
    #0.1 check_known("as reset falls");
    repeat (6) begin
      @(negedge ckr);
      check_known("in reset");
    end
    tdc_q = 16'h00ff;
    count = '0;
    rst_n = 1'b1;
    repeat (80) begin
      @(negedge ckr);
      check_known("after reset");
    end
  endtask

  initial begin
    worst = 0;
    checks = 0;
    reset_run(1'b1);
    reset_run(1'b0);
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_bits = %0d", worst);
    $finish;
  end

endmodule
