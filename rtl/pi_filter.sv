// PI loop filter from TDC error to fine code operands, with the sequencer's offsets and corrections.
module pi_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,                 // integrator and code to load_code
  input  logic [11:0] load_code,            // u5.7
  input  logic        run,                  // loop closed
  input  logic [3:0]  magnitude,            // TDC steps, 0 to 8, from the decode register
  input  logic        negative,
  input  logic        sat_early,
  input  logic        sat_late,
  input  logic [17:0] kp,                   // u2.16
  input  logic [17:0] ki,                   // u0.18
  input  logic [20:0] kpi,                  // Kp + Ki, u3.18
  input  logic        slide,                // offset toward the TDC window, none once inside
  input  logic [13:0] offset,               // u6.8, code offset while the loop is open
  input  logic        offset_negative,
  input  logic        correct,              // correction replaces this cycle's integral step
  input  logic [22:0] correction,           // u5.18
  input  logic        correction_negative,
  output logic [13:0] code_base,            // u6.8, to the modulator
  output logic [13:0] step,                 // u6.8, magnitude of the code step
  output logic        step_negative,
  output logic [22:0] integrator            // u5.18
);

  localparam logic [22:0] INTEGRATOR_MAX = {5'd31, 3'b111, 15'd0};  // 31.875

  logic        saturated;
  logic [16:0] code_gain;         // u3.14
  logic [19:0] code_product;      // u6.14
  logic [20:0] integral_product;  // u3.18
  logic [13:0] step_magnitude;    // u6.8
  logic        product_negative;
  logic [20:0] integral_product_q;
  logic        run_q;
  logic [13:0] open_step;         // u6.8, offset while the loop is open
  logic        open_negative;
  logic        correct_q;
  logic [22:0] correction_q;
  logic        correction_negative_q;
  logic [22:0] integral_step;     // u5.18, magnitude
  logic        integral_negative;
  logic [24:0] integral_term;
  logic [24:0] integrator_sum;    // s6.18
  logic        integrator_low;
  logic        integrator_high;
  logic [22:0] integrator_inside;
  logic [22:0] integrator_next;

  assign saturated = sat_early || sat_late;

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

  // The products are registered as they are, and the sequencer's offset and
  // correction beside them, so that the choice between them falls in the
  // next stage, which has more slack than the product stage.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_magnitude      <= '0;
      product_negative    <= 1'b0;
      integral_product_q  <= '0;
      run_q               <= 1'b0;
      open_step           <= '0;
      open_negative       <= 1'b0;
      correct_q           <= 1'b0;
      correction_q        <= '0;
      correction_negative_q <= 1'b0;
    end else begin
      step_magnitude     <= code_product[19:6];
      product_negative   <= negative;
      integral_product_q <= integral_product;
      run_q              <= run;
      if (slide) begin
        open_step     <= saturated ? offset : '0;
        open_negative <= sat_early;
      end else begin
        open_step     <= offset;
        open_negative <= offset_negative;
      end
      correct_q             <= correct;
      correction_q          <= correction;
      correction_negative_q <= correction_negative;
    end
  end

  always_comb begin
    if (correct_q) begin
      integral_step     = correction_q;
      integral_negative = correction_negative_q;
    end else begin
      integral_step     = run_q ? 23'(integral_product_q) : '0;
      integral_negative = run_q && product_negative;
    end
  end

  // INTEGRATOR
  // A negative step enters inverted with a carry in.
  assign integral_term = integral_negative ? ~{2'd0, integral_step} : {2'd0, integral_step};

  prefix_adder #(.WIDTH(25)) integral_adder (
    .a         ({2'b00, integrator}),
    .b         (integral_term),
    .carry_in  (integral_negative),
    .sum       (integrator_sum),
    .carry_out ()
  );

  assign integrator_inside = integrator_sum[22:0];
  assign integrator_low    = integrator_sum[24];
  assign integrator_high   = !integrator_sum[24]
                             && (integrator_sum[23] || integrator_inside > INTEGRATOR_MAX);

  always_comb begin
    if (load)
      integrator_next = {load_code, 11'd0};
    else if (integrator_low)
      integrator_next = '0;
    else if (integrator_high)
      integrator_next = INTEGRATOR_MAX;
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
  assign code_base     = load ? {1'b0, load_code, 1'b0} : {1'b0, integrator[22:10]};
  assign step          = load ? '0 : (run_q ? step_magnitude : open_step);
  assign step_negative = !load && (run_q ? product_negative : open_negative);

endmodule
