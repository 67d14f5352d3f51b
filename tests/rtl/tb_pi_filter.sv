`timescale 1ns / 1ps

module tb_pi_filter;
  `include "checks.svh"

  localparam longint FULL_MAX = 31 * 262144;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        preset = 1'b0;
  logic [8:0]  preset_code = 9'd256;
  logic        run = 1'b0;
  logic [3:0]  magnitude = '0;
  logic        negative = 1'b0;
  logic        saturated = 1'b0;
  logic [17:0] kp = 18'd32768;  // 0.5
  logic [17:0] ki = 18'd2621;   // 0.01
  logic [20:0] kpi;
  logic [8:0]  code;
  logic [13:0] code_base;
  logic [13:0] step;
  logic        step_negative;
  logic [22:0] integrator;
  logic [4:0]  whole;

  assign kpi = {1'b0, kp, 2'b00} + 21'(ki);

  pi_filter dut (.clk(clk), .rst_n(rst_n), .preset(preset), .preset_code(preset_code), .run(run),
                 .magnitude(magnitude), .negative(negative), .saturated(saturated), .kp(kp),
                 .ki(ki), .kpi(kpi), .code(code), .code_base(code_base), .step(step),
                 .step_negative(step_negative), .integrator(integrator));

  sigma_delta modulator (.clk(clk), .rst_n(rst_n), .code_base(code_base), .step(step),
                         .step_negative(step_negative), .whole(whole), .code(code));

  always #5 clk = !clk;

  // REFERENCE MODEL
  // Product registers hold the sample of the last edge, and the code stage
  // uses them at the next one.
  longint model_integrator;
  longint model_code;
  longint model_step;
  longint model_integral_step;
  bit     model_negative;

  function automatic longint clamp(longint value, longint high);
    return value < 0 ? 0 : (value > high ? high : value);
  endfunction

  task automatic model_edge();
    longint sign = model_negative ? -1 : 1;
    if (preset) begin
      model_integrator = longint'(preset_code > 496 ? 496 : preset_code) << 14;
      model_code       = preset_code > 496 ? 496 : preset_code;
    end else if (run) begin
      model_code       = clamp(((model_integrator >> 10) + sign * model_step) >>> 4, 496);
      model_integrator = clamp(model_integrator + sign * model_integral_step, FULL_MAX);
    end
    model_step          = ((saturated ? longint'(kp) >> 2 : longint'(kpi) >> 4) * magnitude) >> 6;
    model_integral_step = saturated ? 0 : longint'(ki) * magnitude;
    model_negative      = negative;
  endtask

  // Drives one sample after a falling edge and checks the outputs of the
  // rising edge that follows.
  task automatic cycle(input int e, input bit sat);
    magnitude = 4'(e < 0 ? -e : e);
    negative  = e < 0;
    saturated = sat;
    @(posedge clk);
    model_edge();
    #1;
    `CHECK(known({code, integrator, whole}), "unknown output")
    `CHECK(code == model_code && integrator == model_integrator,
           $sformatf("e %0d: code %0d integrator %0d, model %0d %0d", e, code, integrator,
                     model_code, model_integrator))
    @(negedge clk);
  endtask

  task automatic load(input int value);
    preset_code = 9'(value);
    preset      = 1'b1;
    cycle(0, 1'b0);
    preset      = 1'b0;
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
    model_integral_step = 0;
    model_negative = 0;

    // PRESET
    load(280);
    `CHECK(code == 280 && integrator == 280 << 14, "preset 17.5")
    load(511);
    `CHECK(code == 496 && integrator == 496 << 14, "preset above 31 not clamped")

    // KNOWN ANSWER
    // Kp 0.5 and Ki 0.01 from 16.0: e = 2 gives 17.02 and e = -3 then 14.49.
    load(256);
    run = 1'b1;
    cycle(2, 1'b0);
    `CHECK(code == 256, "code moved before its product stage")
    cycle(0, 1'b0);
    `CHECK(code == 272, $sformatf("code %0d after e = 2, expected 17.0", code))
    `CHECK(integrator == (256 << 14) + 2 * 2621, $sformatf("integrator %0d after e = 2", integrator))
    cycle(-3, 1'b0);
    `CHECK(code == 256, $sformatf("code %0d after e = 0, expected 16.0", code))
    cycle(0, 1'b0);
    `CHECK(code == 231, $sformatf("code %0d after e = -3, expected 14.4375", code))
    `CHECK(integrator == (256 << 14) - 2621, $sformatf("integrator %0d after e = -3", integrator))

    // AGAINST THE MODEL
    for (int sample = 0; sample < 800; sample++) begin
      cycle($urandom(seed) % 17 - 8, 1'b0);
      seed++;
    end

    // FROZEN WHILE SATURATED
    load(256);
    run = 1'b1;
    cycle(8, 1'b1);
    cycle(-8, 1'b1);
    `CHECK(integrator == 256 << 14, "integrator moved while saturated high")
    `CHECK(code == 320, $sformatf("saturated high gave code %0d, expected 20.0", code))
    cycle(0, 1'b0);
    `CHECK(integrator == 256 << 14, "integrator moved while saturated low")
    `CHECK(code == 192, $sformatf("saturated low gave code %0d, expected 12.0", code))
    for (int sample = 0; sample < 50; sample++)
      cycle(8, 1'b1);
    `CHECK(integrator == 256 << 14, "integrator wound up over 50 saturated cycles")

    // CLAMP
    kp = 18'd262143;
    ki = 18'd131072;  // 0.5
    for (int sample = 0; sample < 20; sample++)
      cycle(8, 1'b0);
    `CHECK(code == 496 && integrator == FULL_MAX, $sformatf("high clamp gave %0d, %0d", code, integrator))
    for (int sample = 0; sample < 20; sample++)
      cycle(-8, 1'b0);
    `CHECK(code == 0 && integrator == 0, $sformatf("low clamp gave %0d, %0d", code, integrator))

    // HOLD
    kp = 18'd32768;
    ki = 18'd2621;
    load(300);
    run = 1'b1;
    cycle(5, 1'b0);
    cycle(5, 1'b0);
    run = 1'b0;
    for (int sample = 0; sample < 10; sample++) begin
      cycle(sample % 2 ? 6 : -6, 1'b0);
      `CHECK(code == model_code && integrator == model_integrator, "code or integrator moved while held")
    end
    `CHECK(code != 300, "hold test never moved the code before holding")

    `FINISH("pi_filter")
  end
endmodule
