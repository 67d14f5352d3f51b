`timescale 1ns / 1ps

module tb_count_window;
  `include "checks.svh"

  logic        clk = 1'b0;
  logic        dco = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        abort = 1'b0;
  logic [5:0]  window = 6'd48;
  logic [9:0]  count;
  logic        cnt_en;
  logic        cnt_clr;
  logic        done;
  logic [10:0] result;
  logic        en_retimed;
  real         dco_half_ns = 0.5 / 0.8;
  int          en_cycles;
  int          cycles;

  count_window dut (.clk(clk), .rst_n(rst_n), .start(start), .abort(abort), .window(window),
                    .count(count), .cnt_en(cnt_en), .cnt_clr(cnt_clr), .done(done),
                    .result(result));

  // the macro's counter: en retimed on the DCO, 10 bits that wrap
  always #5 clk = !clk;
  always #(dco_half_ns) dco = !dco;
  always @(posedge dco) en_retimed <= cnt_en;
  always @(posedge dco or posedge cnt_clr)
    if (cnt_clr)
      count <= '0;
    else if (en_retimed)
      count <= count + 10'd1;
  always @(posedge clk) if (cnt_en) en_cycles++;

  task automatic measure(input real ghz, input int cycles_wide, output int value);
    dco_half_ns = 0.5 / ghz;
    window = 6'(cycles_wide);
    @(negedge clk);
    en_cycles = 0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (!done && cycles < 200) begin
      `CHECK(!(cnt_en && cnt_clr), "clear while counting")
      @(negedge clk);
      cycles++;
    end
    value = result;
  endtask

  int value;

  initial begin
    en_retimed = 1'b0;
    #0.5 rst_n = 1'b0;
    @(negedge clk);
    `CHECK(cnt_clr === 1'b1 && cnt_en === 1'b0 && done === 1'b0, "reset values")
    rst_n = 1'b1;

    // N = 8 at 0.8 GHz: 48 cycles, 384 edges
    measure(0.8, 48, value);
    `CHECK(value >= 383 && value <= 385, $sformatf("0.8 GHz over 48 cycles counted %0d", value))
    `CHECK(en_cycles == 48, $sformatf("en high %0d cycles", en_cycles))
    `CHECK(cycles == 48 + 5, $sformatf("done after %0d cycles", cycles))
    `CHECK(cnt_clr === 1'b1 && cnt_en === 1'b0, "counter not idle after the window")

    // WRAP: band 63 at ff over 48 cycles is about 1229 edges on a 10-bit counter
    measure(2.5, 48, value);
    `CHECK(value >= 1199 && value <= 1201, $sformatf("2.5 GHz over 48 cycles counted %0d", value))
    // just below and above the top bit
    measure(1.0, 50, value);
    `CHECK(value >= 499 && value <= 501, $sformatf("500 edges counted %0d", value))
    measure(1.1, 48, value);
    `CHECK(value >= 527 && value <= 529, $sformatf("528 edges counted %0d", value))
    measure(2.1, 49, value);
    `CHECK(value >= 1028 && value <= 1030, $sformatf("1029 edges counted %0d", value))

    // ABORT
    window = 6'd32;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (5) @(negedge clk);
    abort = 1'b1;
    @(negedge clk);
    abort = 1'b0;
    repeat (40) begin
      `CHECK(!done && cnt_clr && !cnt_en, "window went on after abort")
      @(negedge clk);
    end

    `FINISH("count_window")
  end
endmodule
