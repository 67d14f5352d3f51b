`timescale 1ns / 1ps

module tb_lock_detect;
  `include "checks.svh"

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              enable = 1'b0;
  logic signed [4:0] error = '0;
  logic [4:0]        code_whole = 5'd16;
  logic              locked;
  logic              lost;
  int                cycles;

  lock_detect dut (.clk(clk), .rst_n(rst_n), .enable(enable), .error(error),
                   .code_whole(code_whole), .locked(locked), .lost(lost));

  always #5 clk = !clk;

  task automatic hold_error(input int value, input int count);
    error = 5'(value);
    repeat (count) @(negedge clk);
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    `CHECK(locked === 1'b0 && lost === 1'b0, "reset values")

    // LOCK AFTER 32 CYCLES WITH ABS(E) <= 1
    enable = 1'b1;
    hold_error(1, 31);
    `CHECK(!locked, "locked after 31 cycles")
    hold_error(-1, 1);
    `CHECK(locked, "not locked after 32 cycles of abs(e) <= 1")
    enable = 1'b0;
    @(negedge clk);
    `CHECK(!locked, "lock kept while disabled")
    enable = 1'b1;
    hold_error(0, 20);
    hold_error(2, 1);
    hold_error(0, 31);
    `CHECK(!locked, "a reading of 2 did not restart the count")
    hold_error(0, 1);
    `CHECK(locked, "no lock after the restarted count")

    // LOST AFTER 4 CYCLES WITH ABS(E) >= 6
    hold_error(6, 3);
    `CHECK(locked && !lost, "lost after 3 cycles")
    hold_error(-7, 1);
    `CHECK(!locked && lost, "not lost after 4 cycles of abs(e) >= 6")
    hold_error(5, 10);
    `CHECK(lost, "lost cleared without a new lock")
    hold_error(0, 32);
    `CHECK(locked && !lost, "no new lock")
    hold_error(6, 2);
    hold_error(5, 1);
    hold_error(6, 3);
    `CHECK(locked, "lost on 5 cycles of far readings that were not in a row")

    // LOST AFTER 16 CYCLES ON A RAIL
    hold_error(0, 1);
    code_whole = 5'd31;
    repeat (15) @(negedge clk);
    `CHECK(locked, "lost after 15 cycles at code 31")
    @(negedge clk);
    `CHECK(lost && !locked, "not lost after 16 cycles at code 31")
    code_whole = 5'd16;
    hold_error(0, 32);
    code_whole = 5'd0;
    repeat (16) @(negedge clk);
    `CHECK(lost, "not lost after 16 cycles at code 0")
    code_whole = 5'd30;
    hold_error(0, 60);
    `CHECK(locked && !lost, "code 30 is taken as a rail")

    // NOT LOST BEFORE A LOCK
    enable = 1'b0;
    @(negedge clk);
    enable = 1'b1;
    hold_error(8, 10);
    `CHECK(!lost && !locked, "lost before any lock")

    `FINISH("lock_detect")
  end
endmodule
