`timescale 1ns / 1ps

module tb_sigma_delta;
  `include "checks.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [13:0] code_base = '0;
  logic [13:0] step = '0;
  logic        step_negative = 1'b0;
  logic [4:0]  whole;
  logic [8:0]  code;
  int          total;
  int          low;

  sigma_delta dut (.clk(clk), .rst_n(rst_n), .code_base(code_base), .step(step),
                   .step_negative(step_negative), .whole(whole), .code(code));

  always #5 clk = !clk;

  // Sets a code of value/16 as base and step, runs 16 cycles and returns the
  // sum of the whole codes.
  task automatic run_code(input int base, input int delta, output int sum);
    code_base     = 14'(base);
    step          = 14'(delta < 0 ? -delta : delta);
    step_negative = delta < 0;
    sum = 0;
    for (int cycle = 0; cycle < 16; cycle++) begin
      #1;
      `CHECK(known(whole), "unknown whole code")
      sum += whole;
      @(negedge clk);
    end
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    `CHECK(code === '0, "reset code")
    rst_n = 1'b1;

    // MEAN OVER 16 CYCLES
    for (int value = 0; value <= 496; value++) begin
      code_base = 14'(value * 16);
      low = value / 16;
      total = 0;
      for (int cycle = 0; cycle < 16; cycle++) begin
        #1;
        `CHECK(whole == low || (whole == low + 1 && value % 16 != 0),
               $sformatf("code %0d/16 gave %0d", value, whole))
        total += whole;
        @(negedge clk);
        `CHECK(code == value, $sformatf("code %0d/16 registered as %0d", value, code))
      end
      `CHECK(total == value, $sformatf("code %0d/16: sum over 16 cycles %0d", value, total))
    end

    // BASE PLUS STEP, BOTH SIGNS
    run_code(20 * 256 + 37, 5 * 256 + 3, total);
    `CHECK(code == (25 * 256 + 40) / 16, $sformatf("base plus step registered %0d", code))
    run_code(20 * 256 + 37, -(5 * 256 + 3), total);
    `CHECK(code == (15 * 256 + 34) / 16, $sformatf("base minus step registered %0d", code))
    `CHECK(total == (15 * 256 + 34) / 16, $sformatf("base minus step dithered to %0d", total))

    // CLAMP
    run_code(30 * 256, 3 * 256, total);
    `CHECK(code == 496 && total == 31 * 16, $sformatf("high clamp gave %0d and %0d", code, total))
    run_code(2 * 256, -(5 * 256), total);
    `CHECK(code == 0 && total == 0, $sformatf("low clamp gave %0d and %0d", code, total))
    run_code(31 * 256 + 200, 0, total);
    `CHECK(code == 496 && total == 31 * 16, "a code just above 31 not clamped")

    `FINISH("sigma_delta")
  end
endmodule
