// PI loop filter from TDC error to fine code operands, in two register stages.
module pi_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               preset,        // load integrator and code
  input  logic [8:0]         preset_code,   // u5.4
  input  logic               run,           // loop closed
  input  logic [3:0]         magnitude,     // TDC steps, 0 to 8, from the decode register
  input  logic               negative,
  input  logic               saturated,
  input  logic [17:0]        kp,            // u2.16
  input  logic [17:0]        ki,            // u0.18
  input  logic [20:0]        kpi,           // Kp + Ki, u3.18
  input  logic [8:0]         code,          // u5.4, last code taken by the modulator
  output logic [13:0]        code_base,     // u6.8, to the modulator
  output logic [13:0]        step,          // u6.8, magnitude of the code step
  output logic               step_negative,
  output logic [22:0]        integrator     // u5.18
);

  localparam logic [8:0] CODE_MAX = 9'd496;  // 31.0

  logic [8:0]  preset_clamped;
  logic [16:0] code_gain;         // u3.14
  logic [19:0] code_product;      // u6.14
  logic [20:0] integral_product;  // u3.18
  logic [13:0] step_magnitude;    // u6.8
  logic [20:0] integral_step;     // u3.18, magnitude
  logic        product_negative;
  logic [24:0] integral_term;
  logic [24:0] integrator_sum;    // s6.18
  logic        integrator_low;
  logic        integrator_high;
  logic [12:0] integrator_code;   // u5.8
  logic [22:0] integrator_inside;
  logic [22:0] integrator_next;

  assign preset_clamped = (preset_code > CODE_MAX) ? CODE_MAX : preset_code;

  // PRODUCT STAGE
  // The code takes this sample's integral step through Kp + Ki, and only Kp
  // while the TDC is saturated, when the integrator is frozen.
  assign code_gain = saturated ? {1'b0, kp[17:2]} : kpi[20:4];

  error_product #(.GAIN_WIDTH(17)) code_multiplier (
    .gain      (code_gain),
    .magnitude (magnitude),
    .product   (code_product)
  );

  error_product #(.GAIN_WIDTH(18)) integral_multiplier (
    .gain      (ki),
    .magnitude (saturated ? 4'd0 : magnitude),
    .product   (integral_product)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_magnitude   <= '0;
      integral_step    <= '0;
      product_negative <= 1'b0;
    end else begin
      step_magnitude   <= code_product[19:6];
      integral_step    <= integral_product;
      product_negative <= negative;
    end
  end

  // INTEGRATOR
  // A negative step enters inverted with a carry in.
  assign integral_term = product_negative ? ~{4'd0, integral_step} : {4'd0, integral_step};

  prefix_adder #(.WIDTH(25)) integral_adder (
    .a         ({2'b00, integrator}),
    .b         (integral_term),
    .carry_in  (product_negative),
    .sum       (integrator_sum),
    .carry_out ()
  );

  assign integrator_inside = integrator_sum[22:0];
  assign integrator_low    = integrator_sum[24];
  assign integrator_high   = !integrator_sum[24]
                             && (integrator_sum[23] || (integrator_sum[22:18] == 5'd31 && integrator_sum[17:0] != '0));

  always_comb begin
    if (preset)
      integrator_next = {preset_clamped, 14'd0};
    else if (!run)
      integrator_next = integrator;
    else if (integrator_low)
      integrator_next = '0;
    else if (integrator_high)
      integrator_next = {5'd31, 18'd0};
    else
      integrator_next = integrator_inside;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integrator <= '0;
    else
      integrator <= integrator_next;
  end

  // CODE OPERANDS
  assign integrator_code = integrator[22:10];

  always_comb begin
    if (preset)
      code_base = {1'b0, preset_clamped, 4'd0};
    else if (run)
      code_base = {1'b0, integrator_code};
    else
      code_base = {1'b0, code, 4'd0};
  end

  assign step          = (run && !preset) ? step_magnitude : '0;
  assign step_negative = run && !preset && product_negative;

endmodule
