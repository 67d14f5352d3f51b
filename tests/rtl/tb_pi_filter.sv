`timescale 1ns / 1ps

module tb_pi_filter;
  `include "checks.svh"

  localparam longint FULL_MAX = 4080 * 2048;  // 31.875 as u5.18
  localparam longint CODE_MAX = 4080;         // 31.875 as u5.7

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        load = 1'b0;
  logic [11:0] load_code = 12'd2048;
  logic        run = 1'b0;
  logic [3:0]  magnitude = '0;
  logic        negative = 1'b0;
  logic        sat_early = 1'b0;
  logic        sat_late = 1'b0;
  logic [17:0] kp = 18'd32768;  // 0.5
  logic [17:0] ki = 18'd2621;   // 0.01
  logic [20:0] kpi;
  logic        slide = 1'b0;
  logic [13:0] offset = '0;
  logic        offset_negative = 1'b0;
  logic        correct = 1'b0;
  logic [22:0] correction = '0;
  logic        correction_negative = 1'b0;
  logic [11:0] code;
  logic [13:0] code_base;
  logic [13:0] step;
  logic        step_negative;
  logic [22:0] integrator;
  logic [7:0]  dithered_code;

  assign kpi = {1'b0, kp, 2'b00} + 21'(ki);

  pi_filter dut (.clk(clk), .rst_n(rst_n), .load(load), .load_code(load_code), .run(run),
                 .magnitude(magnitude), .negative(negative), .sat_early(sat_early),
                 .sat_late(sat_late), .kp(kp), .ki(ki), .kpi(kpi), .slide(slide), .offset(offset),
                 .offset_negative(offset_negative), .correct(correct), .correction(correction),
                 .correction_negative(correction_negative), .code_base(code_base), .step(step),
                 .step_negative(step_negative), .integrator(integrator));

  sigma_delta modulator (.clk(clk), .rst_n(rst_n), .code_base(code_base), .step(step),
                         .step_negative(step_negative), .dithered_code(dithered_code), .code(code));

  always #5 clk = !clk;

  // REFERENCE MODEL
  // The product registers hold the last sample's products, the integrator
  // and the code take them at the next edge.
  longint model_integrator;
  longint model_code;
  longint model_step;
  longint model_integral;

  function automatic longint clamp(longint value, longint high);
    return value < 0 ? 0 : (value > high ? high : value);
  endfunction

  task automatic model_edge();
    bit     saturated = sat_early || sat_late;
    longint gain = saturated ? longint'(kp) >> 2 : longint'(kpi) >> 4;
    if (load) begin
      model_code       = load_code;
      model_integrator = longint'(load_code) << 11;
    end else begin
      model_code       = clamp(((model_integrator >> 10) + model_step) >>> 1, CODE_MAX);
      model_integrator = clamp(model_integrator + model_integral, FULL_MAX);
    end
    if (run)
      model_step = (negative ? -1 : 1) * ((gain * magnitude) >> 6);
    else if (slide)
      model_step = saturated ? (sat_early ? -1 : 1) * longint'(offset) : 0;
    else
      model_step = (offset_negative ? -1 : 1) * longint'(offset);
    if (correct)
      model_integral = (correction_negative ? -1 : 1) * longint'(correction);
    else
      model_integral = run && !saturated ? (negative ? -1 : 1) * longint'(ki) * magnitude : 0;
  endtask

  // Drives one sample after a falling edge and checks the edge that follows
  task automatic cycle(input int e, input bit early = 1'b0, input bit late = 1'b0);
    magnitude = 4'(e < 0 ? -e : e);
    negative  = e < 0;
    sat_early = early;
    sat_late  = late;
    @(posedge clk);
    model_edge();
    #1;
    `CHECK(known({code, integrator, dithered_code}), "unknown output")
    `CHECK(code == model_code && integrator == model_integrator,
           $sformatf("e %0d: code %0d integrator %0d, model %0d %0d", e, code, integrator,
                     model_code, model_integrator))
    @(negedge clk);
    load    = 1'b0;
    correct = 1'b0;
  endtask

  task automatic load_value(input int value);
    load_code = 12'(value);
    load      = 1'b1;
    cycle(0);
  endtask

  int seed = 7;

  initial begin
    #0.5 rst_n = 1'b0;
    @(negedge clk);
    `CHECK(code === '0 && integrator === '0, "reset values")
    rst_n = 1'b1;
    model_integrator = 0;
    model_code = 0;
    model_step = 0;
    model_integral = 0;

    // LOAD
    load_value(2240);
    `CHECK(code == 2240 && integrator == 2240 << 11, "load of 17.5")

    // KNOWN ANSWER
    // Kp 0.5 and Ki 0.01 from 16.0: e = 2 gives 17.02 and e = -3 then 14.49.
    load_value(2048);
    run = 1'b1;
    cycle(2);
    `CHECK(code == 2048, "code moved before its product stage")
    cycle(0);
    `CHECK(code == 2048 + 130, $sformatf("code %0d after e = 2, expected 17.02", code))
    `CHECK(integrator == (2048 << 11) + 2 * 2621, $sformatf("integrator %0d after e = 2", integrator))
    cycle(-3);
    cycle(0);
    `CHECK(code == 1855, $sformatf("code %0d after e = -3, expected 14.49", code))
    `CHECK(integrator == (2048 << 11) - 2621, $sformatf("integrator %0d after e = -3", integrator))

    // AGAINST THE MODEL
    for (int sample = 0; sample < 800; sample++) begin
      cycle($urandom(seed) % 17 - 8);
      seed++;
    end

    // FROZEN WHILE SATURATED
    load_value(2048);
    run = 1'b1;
    cycle(8, 1'b0, 1'b1);
    cycle(-8, 1'b1, 1'b0);
    `CHECK(integrator == 2048 << 11, "integrator moved while saturated late")
    `CHECK(code == 2560, $sformatf("saturated late gave code %0d, expected 20.0", code))
    cycle(0);
    `CHECK(integrator == 2048 << 11, "integrator moved while saturated early")
    `CHECK(code == 1536, $sformatf("saturated early gave code %0d, expected 12.0", code))
    for (int sample = 0; sample < 50; sample++)
      cycle(8, 1'b0, 1'b1);
    `CHECK(integrator == 2048 << 11, "integrator wound up over 50 saturated cycles")

    // CLAMP
    kp = 18'd262143;
    ki = 18'd131072;  // 0.5
    for (int sample = 0; sample < 20; sample++)
      cycle(8);
    `CHECK(code == CODE_MAX && integrator == FULL_MAX, $sformatf("high clamp gave %0d, %0d", code, integrator))
    for (int sample = 0; sample < 20; sample++)
      cycle(-8);
    `CHECK(code == 0 && integrator == 0, $sformatf("low clamp gave %0d, %0d", code, integrator))

    // OPEN LOOP: the code is the integrator plus the offset
    kp = 18'd32768;
    ki = 18'd2621;
    run = 1'b0;
    load_value(2048);
    offset = 14'd320;  // 1.25
    offset_negative = 1'b1;
    repeat (3) cycle(6);
    `CHECK(code == 2048 - 160 && integrator == 2048 << 11, $sformatf("offset gave %0d", code))

    // SLIDE: the offset only while saturated, toward the window
    slide = 1'b1;
    offset = 14'd512;  // 2.0
    offset_negative = 1'b0;
    cycle(8, 1'b0, 1'b1);
    cycle(-8, 1'b1, 1'b0);
    `CHECK(code == 2048 + 256, $sformatf("slide late gave %0d, expected 18.0", code))
    cycle(3);
    `CHECK(code == 2048 - 256, $sformatf("slide early gave %0d, expected 14.0", code))
    cycle(3);
    `CHECK(code == 2048 && integrator == 2048 << 11, $sformatf("slide inside the window gave %0d", code))
    slide = 1'b0;
    offset = '0;

    // CORRECTION replaces the integral step for one cycle
    run = 1'b1;
    correct = 1'b1;
    correction = 23'(3 << 17);  // 1.5
    correction_negative = 1'b1;
    cycle(5);
    cycle(0);
    `CHECK(integrator == (2048 << 11) - (3 << 17), $sformatf("correction gave %0d", integrator))
    cycle(0);
    `CHECK(integrator == (2048 << 11) - (3 << 17), "correction applied twice")

    `FINISH("pi_filter")
  end
endmodule
