`timescale 1ns / 1ps

module tb_code_hold;

  `include "checks.svh"

  logic        clk = 1'b0;
  logic        wdclk = 1'b0;
  logic        rst_n = 1'b1;
  logic [1:0]  mode;
  logic        preset_valid;
  `include "logic_outputs.svh"

  // preset fine 17.375 (u5.7 2224): 17 cells and sub-LSB word 3
  taimen_logic dut (.ckr(clk), .rst_n(rst_n), .wdclk(wdclk), .tdc_q(16'h00ff), .count(10'd0),
                    .ratio(4'd12), .mode(mode), .preset_valid(preset_valid), .preset_coarse(6'd25),
                    .preset_fine(12'd2224), .preset_khat(16'd1536), .bias_pd(bias_pd),
                    .dco_en(dco_en), .coarse(coarse), .fine_th(fine_th), .fine_sub(fine_sub), .p(p),
                    .restart(restart), .cnt_en(cnt_en), .cnt_clr(cnt_clr), .locked(locked),
                    .ref_lost(ref_lost), .cal_fail(cal_fail), .check_failed(check_failed),
                    .state(state), .fine_code(fine_code), .khat(khat), .last_count(last_count));

  always #20 wdclk = !wdclk;
  always #5 clk = !clk;

  // From reset until the filter's first load the lines carry the starting codes
  task automatic hold_until_load(input logic [5:0] band, input logic [30:0] cells,
                                 input logic [2:0] sub, input logic [11:0] code, input string name);
    int cycles;
    bit loaded;
    #0.5 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    loaded = 1'b0;
    while (!loaded && cycles < 200) begin
      loaded = dut.load;
      `CHECK(coarse == band && fine_th == cells && fine_sub == sub,
             $sformatf("%s: cycle %0d after release, coarse %0d fine_th %h fine_sub %0d", name, cycles,
                       coarse, fine_th, fine_sub))
      `CHECK(loaded || fine_code == code,
             $sformatf("%s: cycle %0d after release, fine_code %0d", name, cycles, fine_code))
      @(negedge clk);
      cycles++;
    end
    `CHECK(loaded, $sformatf("%s: no load within 200 cycles", name))
  endtask

  initial begin
    mode = 2'd2;
    preset_valid = 1'b1;
    hold_until_load(6'd25, 31'h1ffff, 3'd3, 12'd2224, "direct");
    mode = 2'd1;
    preset_valid = 1'b0;
    hold_until_load(6'd32, 31'hffff, 3'd0, 12'd2048, "search");
    `FINISH("code_hold")
  end
endmodule
