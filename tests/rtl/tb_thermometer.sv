`timescale 1ns / 1ps

module tb_thermometer;
  `include "checks.svh"

  logic [4:0]  code;
  logic [30:0] cells;

  thermometer dut (.code(code), .cells(cells));

  initial begin
    for (int value = 0; value < 32; value++) begin
      code = 5'(value);
      #1;
      `CHECK($countones(cells) == value, $sformatf("code %0d lit %0d cells", value, $countones(cells)))
      for (int k = 0; k < 31; k++)
        `CHECK(cells[k] === (value > k), $sformatf("code %0d cell %0d is %b", value, k, cells[k]))
    end
    `FINISH("thermometer")
  end
endmodule
