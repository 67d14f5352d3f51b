`timescale 1ns / 1ps

module tb_serial_multiplier;
  `include "checks.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [23:0] multiplicand = '0;
  logic [7:0]  multiplier = '0;
  logic [31:0] product;
  logic        done;

  serial_multiplier dut (.clk(clk), .rst_n(rst_n), .start(start), .multiplicand(multiplicand),
                         .multiplier(multiplier), .product(product), .done(done));

  always #5 clk = !clk;

  task automatic multiply(input int a, input int b, output longint value, output int cycles);
    multiplicand = 24'(a);
    multiplier   = 8'(b);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    multiplicand = '1;
    multiplier   = '1;
    cycles = 1;
    while (!done && cycles < 20) begin
      @(negedge clk);
      cycles++;
    end
    value = product;
    @(negedge clk);
    `CHECK(!done, "done longer than one cycle")
  endtask

  longint value;
  int     cycles;
  int     seed = 3;
  int     other_seed = 11;
  int     a;
  int     b;

  initial begin
    #0.5 rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    multiply(1000, 0, value, cycles);
    `CHECK(value == 0 && cycles == 2, $sformatf("times 0 gave %0d after %0d cycles", value, cycles))
    multiply(16777215, 255, value, cycles);
    `CHECK(value == 64'd16777215 * 255 && cycles == 10, $sformatf("largest gave %0d after %0d", value, cycles))
    multiply(1640, 2, value, cycles);
    `CHECK(value == 3280 && cycles == 4, $sformatf("times 2 gave %0d after %0d", value, cycles))
    for (int i = 0; i < 200; i++) begin
      a = int'((longint'(i + seed) * 2654435761) % 16777216);
      b = int'((longint'(i + other_seed) * 40503) % 256);
      multiply(a, b, value, cycles);
      `CHECK(value == longint'(a) * b, $sformatf("%0d times %0d gave %0d", a, b, value))
    end
    `FINISH("serial_multiplier")
  end
endmodule
