`timescale 1ns / 1ps

module tb_sigma_delta;
  `include "checks.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [13:0] code_base = '0;
  logic [13:0] step = '0;
  logic        step_negative = 1'b0;
  logic [7:0]  dithered_code;
  logic [11:0] code;
  int          total;
  int          low;

  sigma_delta dut (.clk(clk), .rst_n(rst_n), .code_base(code_base), .step(step),
                   .step_negative(step_negative), .dithered_code(dithered_code), .code(code));

  always #5 clk = !clk;

  // Sets base and step in 1/256, runs 16 cycles and returns the sum of the
  // output codes in eighths.
  task automatic run_code(input int base, input int delta, output int sum);
    code_base     = 14'(base);
    step          = 14'(delta < 0 ? -delta : delta);
    step_negative = delta < 0;
    sum = 0;
    for (int cycle = 0; cycle < 16; cycle++) begin
      #1;
      `CHECK(known(dithered_code), "unknown output code")
      sum += dithered_code;
      @(negedge clk);
    end
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    `CHECK(code === '0, "reset code")
    rst_n = 1'b1;

    // MEAN OVER 16 CYCLES
    // Every code in 1/128 from 0 to 31.875: the output is the code's eighth
    // or the next one up, and 16 cycles average to it exactly.
    for (int value = 0; value <= 4080; value++) begin
      code_base = 14'(value * 2);
      low = value / 16;
      total = 0;
      for (int cycle = 0; cycle < 16; cycle++) begin
        #1;
        `CHECK(dithered_code == low || (dithered_code == low + 1 && value % 16 != 0),
               $sformatf("code %0d/128 gave %0d/8", value, dithered_code))
        total += dithered_code;
        @(negedge clk);
        `CHECK(code == value, $sformatf("code %0d/128 registered as %0d", value, code))
      end
      `CHECK(total == value, $sformatf("code %0d/128: sum over 16 cycles %0d/128", value, total))
    end

    // WHOLE PART AND EIGHTHS
    run_code(18 * 256 + 96, 0, total);  // 18.375
    `CHECK(dithered_code == 8'(18 * 8 + 3) && dithered_code[7:3] == 5'd18 && dithered_code[2:0] == 3'b011,
           $sformatf("18.375 gave %b", dithered_code))

    // BASE PLUS STEP, BOTH SIGNS
    run_code(20 * 256 + 37, 5 * 256 + 3, total);
    `CHECK(code == (25 * 256 + 40) / 2, $sformatf("base plus step registered %0d", code))
    `CHECK(total == (25 * 256 + 40) / 2, $sformatf("base plus step dithered to %0d", total))
    run_code(20 * 256 + 37, -(5 * 256 + 3), total);
    `CHECK(code == (15 * 256 + 34) / 2, $sformatf("base minus step registered %0d", code))

    // CLAMP AT 0 AND 31.875
    run_code(30 * 256, 3 * 256, total);
    `CHECK(code == 4080 && total == 255 * 16, $sformatf("high clamp gave %0d and %0d", code, total))
    run_code(2 * 256, -(5 * 256), total);
    `CHECK(code == 0 && total == 0, $sformatf("low clamp gave %0d and %0d", code, total))
    run_code(31 * 256 + 250, 0, total);
    `CHECK(code == 4080 && total == 255 * 16, "a code just above 31.875 not clamped")

    `FINISH("sigma_delta")
  end
endmodule
