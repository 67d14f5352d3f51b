`timescale 1ns / 1ps

module tb_ref_watchdog;
  `include "checks.svh"

  logic ckr = 1'b0;
  logic wdclk = 1'b0;
  logic rst_n = 1'b1;
  logic ckr_rst_n = 1'b1;
  logic ref_lost;
  logic running = 1'b1;
  real  wd_half_ns = 20.0;  // fb/4 in lock: four ckr cycles
  real  last_ckr;
  real  flagged_at;
  int   raised;

  ref_watchdog dut (.ckr(ckr), .ckr_rst_n(ckr_rst_n), .wdclk(wdclk), .rst_n(rst_n),
                    .ref_lost(ref_lost));

  always begin
    #5;
    if (running) begin
      ckr = !ckr;
      if (ckr)
        last_ckr = $realtime;
    end
  end

  always #(wd_half_ns) wdclk = !wdclk;

  always @(posedge ref_lost) begin
    raised++;
    flagged_at = $realtime;
  end

  initial begin
    raised = 0;
    #0.5 rst_n = 1'b0;
    ckr_rst_n = 1'b0;
    #30;
    `CHECK(ref_lost === 1'b0, "reset value")
    rst_n = 1'b1;
    ckr_rst_n = 1'b1;

    // ALIASING: a good reference with wdclk exactly four ckr cycles, 2000 cycles
    #20000;
    `CHECK(raised == 0 && ref_lost === 1'b0, "ref_lost raised with a good reference at fb/4")

    // the same at the slowest and fastest wdclk
    wd_half_ns = 62.5;   // 8 MHz
    #20000;
    wd_half_ns = 8.3;    // 60 MHz
    #20000;
    `CHECK(raised == 0, "ref_lost raised with a good reference at 8 or 60 MHz")

    // REFERENCE STOPS: flagged within 8 wdclk cycles plus the synchroniser
    wd_half_ns = 20.0;
    #100;
    running = 1'b0;
    #2000;
    `CHECK(raised == 1 && ref_lost === 1'b1, "no ref_lost after the reference stopped")
    `CHECK(flagged_at - last_ckr <= 11 * 40.0 && flagged_at - last_ckr >= 8 * 40.0,
           $sformatf("ref_lost %.1f ns after the last ckr edge", flagged_at - last_ckr))

    // RETURN: the flag falls after two moves in a row
    running = 1'b1;
    #300;
    `CHECK(ref_lost === 1'b0, "ref_lost held after the reference returned")

    // ABSENT FROM POWER-UP: the ckr domain stays in reset
    running = 1'b0;
    rst_n = 1'b0;
    ckr_rst_n = 1'b0;
    #50;
    rst_n = 1'b1;
    #1000;
    `CHECK(ref_lost === 1'b1, "no ref_lost with the reference absent from reset")

    `FINISH("ref_watchdog")
  end
endmodule
