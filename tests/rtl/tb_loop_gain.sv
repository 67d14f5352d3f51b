`timescale 1ns / 1ps

module tb_loop_gain;
  `include "checks.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [3:0]  ratio = 4'd8;
  logic [15:0] khat = 16'd1280;
  logic [17:0] kp;
  logic [17:0] ki;
  logic [20:0] kpi;
  logic [17:0] kg;
  logic        ready;
  logic        soon;
  int          soon_cycles;

  loop_gain dut (.clk(clk), .rst_n(rst_n), .start(start), .ratio(ratio), .khat(khat),
                 .kp(kp), .ki(ki), .kpi(kpi), .kg(kg), .ready(ready), .soon(soon));

  always #5 clk = !clk;

  task automatic compute(input int n, input int k, output int cycles);
    ratio = 4'(n);
    khat  = 16'(k);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    // Inputs change after the start edge to show that they are held
    ratio = 4'd15;
    khat  = 16'd1;
    cycles = 1;
    soon_cycles = 0;
    while (!ready && cycles < 100) begin
      if (soon && soon_cycles == 0)
        soon_cycles = cycles;
      @(negedge clk);
      cycles++;
    end
  endtask

  function automatic longint expected_kp(int n, int k);
    longint dividend = longint'(4588) * n * 256;
    if ((dividend >> 18) >= k)
      return (1 << 18) - 1;
    return dividend / k;
  endfunction

  function automatic longint expected_ki(int n, int k);
    longint dividend = longint'(1468) * n * 64;
    if ((dividend >> 18) >= k)
      return (1 << 18) - 1;
    return dividend / k;
  endfunction

  function automatic longint expected_kg(int n, int k);
    longint dividend = longint'(n) << 21;
    if ((dividend >> 18) >= k)
      return (1 << 18) - 1;
    return dividend / k;
  endfunction

  int    cycles;
  int    ratios[4]  = '{8, 10, 12, 15};
  int    khats[9]   = '{160, 300, 307, 1280, 1281, 2560, 4000, 65535, 30};
  real   kp_real;
  real   ki_real;

  initial begin
    #0.5 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    `CHECK(kp === '0 && ki === '0 && ready === 1'b0, "reset values")
    rst_n = 1'b1;
    @(negedge clk);

    foreach (ratios[i]) begin
      foreach (khats[j]) begin
        compute(ratios[i], khats[j], cycles);
        `CHECK(ready === 1'b1, $sformatf("N %0d khat %0d never ready", ratios[i], khats[j]))
        `CHECK(kp == expected_kp(ratios[i], khats[j]),
               $sformatf("N %0d khat %0d: kp %0d, expected %0d", ratios[i], khats[j], kp,
                         expected_kp(ratios[i], khats[j])))
        `CHECK(ki == expected_ki(ratios[i], khats[j]),
               $sformatf("N %0d khat %0d: ki %0d, expected %0d", ratios[i], khats[j], ki,
                         expected_ki(ratios[i], khats[j])))
        `CHECK(kpi == 4 * kp + ki, $sformatf("kpi %0d is not 4 kp + ki", kpi))
        `CHECK(kg == expected_kg(ratios[i], khats[j]),
               $sformatf("N %0d khat %0d: kg %0d, expected %0d", ratios[i], khats[j], kg,
                         expected_kg(ratios[i], khats[j])))
      end
    end

    // LATENCY
    compute(12, 1280, cycles);
    `CHECK(cycles == 20, $sformatf("ready after %0d cycles, expected 20", cycles))
    `CHECK(soon_cycles == 17, $sformatf("soon after %0d cycles, expected 17", soon_cycles))

    // GAINS AGAINST THE REAL FORMULA
    kp_real = kp / 65536.0;
    ki_real = ki / 262144.0;
    `CHECK(kp_real > 0.999 * 0.07 * 12 / 5.0 && kp_real < 1.001 * 0.07 * 12 / 5.0,
           $sformatf("Kp %f at N 12 and K_hat 5", kp_real))
    `CHECK(ki_real > 0.997 * 1.4e-3 * 12 / 5.0 && ki_real < 1.003 * 1.4e-3 * 12 / 5.0,
           $sformatf("Ki %f at N 12 and K_hat 5", ki_real))
    `CHECK(kg / 8192.0 > 0.999 * 12 / 5.0 && kg / 8192.0 < 1.001 * 12 / 5.0,
           $sformatf("Kg %f at N 12 and K_hat 5", kg / 8192.0))

    // RESTART WHILE BUSY
    ratio = 4'd8;
    khat  = 16'd300;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (3) @(negedge clk);
    compute(8, 2560, cycles);
    `CHECK(cycles == 20 && kp == expected_kp(8, 2560) && ki == expected_ki(8, 2560),
           "a second start does not restart the division")

    // ZERO K_HAT SATURATES
    compute(8, 0, cycles);
    `CHECK(kp == 18'h3ffff && ki == 18'h3ffff && kg == 18'h3ffff, "zero K_hat does not saturate")

    `FINISH("loop_gain")
  end
endmodule
