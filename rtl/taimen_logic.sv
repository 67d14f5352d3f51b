// Reference-rate logic of the Taimen PLL.
module taimen_logic (
  input  logic              clk,            // ckr
  input  logic              rst_n,
  input  logic              hold,
  input  logic [15:0]       tdc_q,
  input  logic [9:0]        count,
  input  logic [3:0]        ratio,          // N, 8 to 15
  input  logic [5:0]        preset_coarse,
  input  logic [8:0]        preset_fine,    // u5.4
  input  logic [15:0]       preset_khat,    // u8.8
  output logic [30:0]       fine_th,
  output logic [5:0]        coarse,
  output logic [2:0]        p,
  output logic              restart,
  output logic              cnt_en,
  output logic              cnt_clr,
  output logic              dco_en,
  output logic              bias_pd,
  output logic signed [4:0] error,
  output logic              saturated,
  output logic [8:0]        fine_code,      // u5.4
  output logic [22:0]       integrator,     // u5.18
  output logic [3:0]        state
);

  logic [1:0]        reset_sync;
  logic              rst_sync_n;
  logic [1:0]        hold_sync;
  logic              hold_filter;
  logic [15:0]       tdc_sample;

  logic signed [4:0] decoded_error;
  logic [3:0]        error_magnitude;
  logic              error_negative;
  logic              sat_early;
  logic              sat_late;
  logic              load;
  logic              run;
  logic              gains_ready;
  logic [17:0]       kp;
  logic [17:0]       ki;
  logic [20:0]       kpi;
  logic [13:0]       code_base;
  logic [13:0]       step;
  logic              step_negative;
  logic [4:0]        whole;
  logic [30:0]       cells;
  logic [30:0]       preset_cells;
  logic [3:0]        ratio_valid;

  logic [30:0]       fine_th_q;
  logic [5:0]        coarse_q;
  logic [2:0]        p_q;

  // RESET AND HOLD SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      hold_sync <= '0;
    else
      hold_sync <= {hold_sync[0], hold};
  end

  assign hold_filter = hold_sync[1];

  // TDC SAMPLE AND DECODE
  // ckr rises after the TDC flops have resolved, two to three DCO periods
  // after the reference edge, so q is taken without a synchroniser. The
  // decode has a cycle of its own because the ones count alone fills most
  // of a cycle at the slow corner.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      tdc_sample <= 16'h00ff;
    else
      tdc_sample <= tdc_q;
  end

  tdc_decode decode (
    .q         (tdc_sample),
    .error     (decoded_error),
    .sat_early (sat_early),
    .sat_late  (sat_late)
  );

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      error           <= '0;
      error_magnitude <= '0;
      error_negative  <= 1'b0;
      saturated       <= 1'b0;
    end else begin
      error           <= decoded_error;
      error_magnitude <= 4'(decoded_error < 0 ? -decoded_error : decoded_error);
      error_negative  <= decoded_error < 0;
      saturated       <= sat_early || sat_late;
    end
  end

  // SEQUENCER AND GAINS
  sequencer control (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .gains_ready (gains_ready),
    .state       (state),
    .load        (load),
    .run         (run),
    .restart     (restart),
    .cnt_en      (cnt_en),
    .cnt_clr     (cnt_clr),
    .dco_en      (dco_en),
    .bias_pd     (bias_pd)
  );

  // Ratios below 8 are taken as 8, the divider's shortest count
  assign ratio_valid = ratio[3] ? ratio : 4'd8;

  loop_gain gains (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .start (load),
    .ratio (ratio_valid),
    .khat  (preset_khat),
    .kp    (kp),
    .ki    (ki),
    .kpi   (kpi),
    .ready (gains_ready)
  );

  // FILTER AND FINE CODE
  pi_filter filter (
    .clk             (clk),
    .rst_n           (rst_sync_n),
    .preset          (load),
    .preset_code     (preset_fine),
    .run             (run && !hold_filter),
    .magnitude       (error_magnitude),
    .negative        (error_negative),
    .saturated       (saturated),
    .kp              (kp),
    .ki              (ki),
    .kpi             (kpi),
    .code            (fine_code),
    .code_base       (code_base),
    .step            (step),
    .step_negative   (step_negative),
    .integrator      (integrator)
  );

  sigma_delta modulator (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .code_base     (code_base),
    .step          (step),
    .step_negative (step_negative),
    .whole         (whole),
    .code          (fine_code)
  );

  // The sequencer rests in load during reset, so the modulator then passes
  // the preset code and the registers below take it at every edge.
  thermometer decoder (
    .code  (whole),
    .cells (cells)
  );

  thermometer preset_decoder (
    .code  (preset_fine[8:4]),
    .cells (preset_cells)
  );

  // DCO CODE REGISTERS
  // No reset here: in reset they load the preset every cycle while the
  // outputs bypass them, so the DCO sees its stored codes before ckr runs.
  // The bypass has a decoder of its own to keep the filter off the ports.
  always_ff @(posedge clk) begin
    fine_th_q <= cells;
    if (!rst_sync_n || load) begin
      coarse_q <= preset_coarse;
      p_q      <= ratio_valid[2:0];
    end
  end

  assign fine_th = rst_sync_n ? fine_th_q : preset_cells;
  assign coarse  = rst_sync_n ? coarse_q  : preset_coarse;
  assign p       = rst_sync_n ? p_q       : ratio_valid[2:0];

endmodule
