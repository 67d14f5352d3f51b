`timescale 1ns / 1ps

module tb_taimen_logic;
  `include "checks.svh"

  localparam logic [3:0] SETTLE = 4'd1;
  localparam logic [3:0] ALIGN  = 4'd2;
  localparam logic [3:0] TRACK  = 4'd3;

  // PLANT
  localparam real DRIFT      = 5.0 / 12.0;  // G, TDC steps a cycle per fine code
  localparam real DELAY      = 0.3;         // with the pipeline, codes land 3.3 cycles after their sample
  localparam real LOCK_CODE  = 17.3;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              hold = 1'b0;
  logic [15:0]       tdc_q = 16'h00ff;
  logic [9:0]        count = '0;
  logic [3:0]        ratio = 4'd12;
  logic [5:0]        preset_coarse = 6'd45;
  logic [8:0]        preset_fine = 9'd276;    // 17.25
  logic [15:0]       preset_khat = 16'd1280;  // 5.0
  logic [30:0]       fine_th;
  logic [5:0]        coarse;
  logic [2:0]        p;
  logic              restart;
  logic              cnt_en;
  logic              cnt_clr;
  logic              dco_en;
  logic              bias_pd;
  logic signed [4:0] error;
  logic              saturated;
  logic [8:0]        fine_code;
  logic [22:0]       integrator;
  logic [3:0]        state;

  taimen_logic dut (.clk(clk), .rst_n(rst_n), .hold(hold), .tdc_q(tdc_q), .count(count),
                    .ratio(ratio), .preset_coarse(preset_coarse), .preset_fine(preset_fine),
                    .preset_khat(preset_khat), .fine_th(fine_th), .coarse(coarse), .p(p),
                    .restart(restart), .cnt_en(cnt_en), .cnt_clr(cnt_clr), .dco_en(dco_en),
                    .bias_pd(bias_pd), .error(error), .saturated(saturated), .fine_code(fine_code),
                    .integrator(integrator), .state(state));

  always #5 clk = !clk;

  // RESET TEST
  // Every output is checked for X and Z at every edge from the first one on.
  always @(posedge clk) begin
    #0.1;
    `CHECK(known({fine_th, coarse, p, restart, cnt_en, cnt_clr, dco_en, bias_pd, error, saturated,
                  fine_code, integrator, state}), $sformatf("unknown output at %0t", $time))
  end

  function automatic logic [15:0] tdc_word(real phase);
    int ones = $rtoi($floor(8.0 + phase + 0.5));
    ones = ones < 0 ? 0 : (ones > 16 ? 16 : ones);
    return 16'((17'd1 << ones) - 17'd1);
  endfunction

  real phase;
  int  previous_code;
  int  applied_code;
  int  restarts;
  int  cycles;
  int  largest_error;
  real code_sum;
  int  held_code;
  int  held_integrator;
  int  cell_sum;
  int  saturated_cycles;

  // One reference cycle of the plant: read the code taken at the falling
  // edge, advance the phase, present the next TDC word.
  task automatic plant_cycle();
    @(negedge clk);
    #1;
    applied_code = $countones(fine_th);
    phase = phase - DRIFT * (DELAY * previous_code + (1.0 - DELAY) * applied_code - LOCK_CODE);
    previous_code = applied_code;
    tdc_q = tdc_word(phase);
  endtask

  initial begin
    // PRESETS IN RESET
    #0.5 rst_n = 1'b0;
    #0.5;
    `CHECK(coarse === 6'd45 && p === 3'd4 && fine_th === 31'h1ffff, "presets not on the outputs in reset")
    `CHECK(dco_en === 1'b1 && bias_pd === 1'b0 && cnt_en === 1'b0 && cnt_clr === 1'b1 && restart === 1'b0,
           "controls in reset")
    repeat (3) @(negedge clk);
    `CHECK(coarse === 6'd45 && p === 3'd4 && fine_th === 31'h1ffff, "presets lost while clocked in reset")

    // START-UP
    rst_n = 1'b1;
    restarts = 0;
    cycles = 0;
    while (state !== TRACK && cycles < 100) begin
      @(negedge clk);
      #1;
      cycles++;
      restarts += restart;
      `CHECK(coarse === 6'd45 && p === 3'd4, "coarse or ratio moved in start-up")
      if (state != 4'd0)
        `CHECK(fine_code === 9'd276, $sformatf("fine code %0d moved in start-up", fine_code))
      if (state == ALIGN)
        `CHECK(!restart || restarts == 1, "restart high past the first align cycle")
    end
    // reset synchroniser 2, load 1, settle 20 for the gains, align 3
    `CHECK(cycles == 26, $sformatf("track reached after %0d cycles, expected 26", cycles))
    `CHECK(restarts == 1, $sformatf("%0d restart cycles, expected 1", restarts))

    // LOCK FROM A PHASE OFFSET
    phase = 3.0;
    previous_code = $countones(fine_th);
    tdc_q = tdc_word(phase);
    largest_error = 0;
    code_sum = 0.0;
    for (int cycle = 0; cycle < 400; cycle++) begin
      plant_cycle();
      if (cycle >= 300) begin
        largest_error = error > largest_error ? error : (-error > largest_error ? -error : largest_error);
        code_sum += fine_code / 16.0;
      end
    end
    `CHECK(largest_error <= 1, $sformatf("error reached %0d in lock", largest_error))
    `CHECK(code_sum / 100 > LOCK_CODE - 0.1 && code_sum / 100 < LOCK_CODE + 0.1,
           $sformatf("mean code %f in lock, expected %f", code_sum / 100, LOCK_CODE))
    `CHECK(fine_code >= 9'd256 && fine_code <= 9'd300, $sformatf("fine code %0d far from lock", fine_code))

    // PULL-IN FROM SATURATION
    phase = 20.0;
    tdc_q = tdc_word(phase);
    held_integrator = integrator;
    saturated_cycles = 0;
    for (int cycle = 0; cycle < 300; cycle++) begin
      plant_cycle();
      if (saturated) begin
        saturated_cycles++;
        `CHECK(integrator == held_integrator, "integrator moved while saturated")
      end
      held_integrator = integrator;
    end
    `CHECK(saturated_cycles > 5 && saturated_cycles < 40,
           $sformatf("%0d saturated cycles in pull-in from 20 steps", saturated_cycles))
    `CHECK(error >= -1 && error <= 1, $sformatf("error %0d after pull-in", error))

    // HOLD
    hold = 1'b1;
    repeat (2) plant_cycle();
    held_code = fine_code;
    held_integrator = integrator;
    phase = 6.0;
    cell_sum = 0;
    for (int cycle = 0; cycle < 32; cycle++) begin
      plant_cycle();
      cell_sum += applied_code;
      `CHECK(fine_code == held_code && integrator == held_integrator && state == TRACK,
             "filter moved while held")
    end
    `CHECK(cell_sum == 2 * held_code, $sformatf("held code %0d/16 dithers to %0d over 32 cycles",
                                                held_code, cell_sum))
    hold = 1'b0;
    for (int cycle = 0; cycle < 200; cycle++)
      plant_cycle();
    `CHECK(error >= -1 && error <= 1, $sformatf("error %0d after hold released", error))

    // RESET AGAIN
    #2;
    rst_n = 1'b0;
    #1;
    `CHECK(coarse === 6'd45 && p === 3'd4 && fine_th === 31'h1ffff && state === 4'd0 && restart === 1'b0,
           "asynchronous reset does not return the presets")
    repeat (3) @(negedge clk);

    `FINISH("taimen_logic")
  end
endmodule
