`timescale 1ns / 1ps

module tb_sequencer;
  `include "checks.svh"

  localparam logic [3:0] LOAD   = 4'd0;
  localparam logic [3:0] SETTLE = 4'd1;
  localparam logic [3:0] ALIGN  = 4'd2;
  localparam logic [3:0] TRACK  = 4'd3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       gains_ready = 1'b0;
  logic [3:0] state;
  logic       load;
  logic       run;
  logic       restart;
  logic       cnt_en;
  logic       cnt_clr;
  logic       dco_en;
  logic       bias_pd;

  sequencer dut (.clk(clk), .rst_n(rst_n), .gains_ready(gains_ready), .state(state), .load(load),
                 .run(run), .restart(restart), .cnt_en(cnt_en), .cnt_clr(cnt_clr), .dco_en(dco_en),
                 .bias_pd(bias_pd));

  always #5 clk = !clk;

  // Static outputs at every edge, reset included
  always @(posedge clk) begin
    `CHECK(dco_en === 1'b1 && bias_pd === 1'b0 && cnt_en === 1'b0 && cnt_clr === 1'b1,
           "DCO, bias or counter controls off their reset values")
  end

  logic [3:0] states[$];
  logic       restarts[$];
  int         ready_at;
  int         settle_count;

  // Records one cycle's state and restart, then moves to the next cycle
  task automatic record(input int cycles);
    repeat (cycles) begin
      if (state == SETTLE)
        settle_count++;
      gains_ready = settle_count >= ready_at;
      #1;
      `CHECK(known({state, load, run, restart}), $sformatf("unknown output %b", {state, load, run, restart}))
      `CHECK(load === (state == LOAD) && run === (state == TRACK), "load or run disagrees with state")
      states.push_back(state);
      restarts.push_back(restart);
      @(negedge clk);
    end
  endtask

  task automatic run_case(input int ready_cycle, input int settle_cycles);
    logic [3:0] expected_states[$];
    logic       expected_restarts[$];
    rst_n = 1'b0;
    gains_ready = 1'b1;
    @(negedge clk);
    `CHECK(state === LOAD && restart === 1'b0, "reset state")
    gains_ready = 1'b0;
    ready_at = ready_cycle;
    settle_count = 0;
    states.delete();
    restarts.delete();
    rst_n = 1'b1;
    record(settle_cycles + 12);

    expected_states.push_back(LOAD);
    expected_restarts.push_back(1'b0);
    repeat (settle_cycles) begin
      expected_states.push_back(SETTLE);
      expected_restarts.push_back(1'b0);
    end
    for (int cycle = 0; cycle < 3; cycle++) begin
      expected_states.push_back(ALIGN);
      expected_restarts.push_back(cycle == 0);
    end
    repeat (8) begin
      expected_states.push_back(TRACK);
      expected_restarts.push_back(1'b0);
    end

    foreach (expected_states[i])
      `CHECK(states[i] === expected_states[i] && restarts[i] === expected_restarts[i],
             $sformatf("ready at %0d, cycle %0d: state %0d restart %b, expected %0d %b", ready_cycle, i,
                       states[i], restarts[i], expected_states[i], expected_restarts[i]))
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    repeat (2) @(negedge clk);

    // GAINS READY EARLY: SETTLE IS THREE CYCLES
    run_case(1, 3);

    // GAINS LATE: SETTLE WAITS FOR THEM
    run_case(15, 15);

    // RESET FROM TRACK
    rst_n = 1'b0;
    #1;
    `CHECK(state === LOAD && restart === 1'b0 && run === 1'b0, "asynchronous reset from track")

    `FINISH("sequencer")
  end
endmodule
