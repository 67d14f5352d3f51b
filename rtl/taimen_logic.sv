// Reference-rate logic of the Taimen PLL.
module taimen_logic (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        wdclk,          // fb/4
  input  logic [15:0] tdc_q,
  input  logic [9:0]  count,

  // settings
  input  logic [3:0]  ratio,          // N, 8 to 15
  input  logic [1:0]  mode,           // 0 preset with check, 1 search, 2 direct
  input  logic        preset_valid,
  input  logic [5:0]  preset_coarse,
  input  logic [11:0] preset_fine,    // u5.7
  input  logic [15:0] preset_khat,    // u8.8

  // macro
  output logic        bias_pd,
  output logic        dco_en,
  output logic [5:0]  coarse,
  output logic [30:0] fine_th,
  output logic [2:0]  fine_sub,       // 1/2, 1/4 and 1/8 of a unit
  output logic [2:0]  p,
  output logic        restart,
  output logic        cnt_en,
  output logic        cnt_clr,

  // status
  output logic        locked,
  output logic        ref_lost,       // wdclk domain
  output logic        cal_fail,
  output logic        check_failed,
  output logic [3:0]  state,
  output logic [11:0] fine_code,      // u5.7, code on the lines
  output logic [15:0] khat,           // u8.8, in use
  output logic [10:0] last_count
);

  localparam logic [3:0]  TRACK    = 4'd9;
  localparam logic [3:0]  ACQUIRE  = 4'd5;
  localparam logic [11:0] CODE_MAX = 12'd4080;  // 31.875

  logic [1:0]        reset_sync;
  logic              rst_sync_n;
  logic [15:0]       tdc_sample;
  logic signed [4:0] decoded_error;
  logic [3:0]        decoded_magnitude;
  logic              decoded_negative;
  logic              decoded_early;
  logic              decoded_late;
  logic signed [4:0] error;
  logic [3:0]        error_magnitude;
  logic              error_negative;
  logic              sat_early;
  logic              sat_late;

  logic              load;
  logic [11:0]       load_code;
  logic [5:0]        band;
  logic              run;
  logic              slide;
  logic [13:0]       offset;
  logic              offset_negative;
  logic              correct;
  logic [22:0]       correction;
  logic              correction_negative;
  logic              gains_start;
  logic              gains_ready;
  logic              gains_soon;
  logic [17:0]       kp;
  logic [17:0]       ki;
  logic [20:0]       kpi;
  logic [17:0]       kg;
  logic [13:0]       code_base;
  logic [13:0]       step;
  logic              step_negative;
  logic [22:0]       integrator;
  logic [7:0]        dithered_code;
  logic [30:0]       cells;
  logic              detect_enable;
  logic              detect_locked;
  logic              detect_lost;
  logic              ref_lost_seen;
  logic              window_start;
  logic              window_abort;
  logic [5:0]        window;
  logic              window_done;
  logic [10:0]       window_count;
  logic [3:0]        ratio_valid;

  logic [5:0]        start_coarse;
  logic [11:0]       start_fine;
  logic [30:0]       start_cells;
  logic [30:0]       fine_th_q;
  logic [2:0]        fine_sub_q;
  logic              code_loaded;
  logic [11:0]       modulator_code;
  logic [5:0]        coarse_q;
  logic [2:0]        p_q;
  logic [2:0]        p_long_q;       // N + 1 for the count after restart

  // RESET SYNCHRONISER
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // Ratios below 8 are taken as 8, the divider's shortest count
  assign ratio_valid = ratio[3] ? ratio : 4'd8;

  // TDC SAMPLE AND DECODE
  // ckr rises after the TDC flops have resolved, two to three DCO periods
  // after the reference edge, so q is taken without a synchroniser. The
  // decode has a cycle of its own because the ones count alone fills most
  // of a cycle at the slow corner.
  always_ff @(posedge ckr or negedge rst_sync_n) begin
    if (!rst_sync_n)
      tdc_sample <= 16'h00ff;
    else
      tdc_sample <= tdc_q;
  end

  tdc_decode decode (
    .q         (tdc_sample),
    .error     (decoded_error),
    .magnitude (decoded_magnitude),
    .negative  (decoded_negative),
    .sat_early (decoded_early),
    .sat_late  (decoded_late)
  );

  always_ff @(posedge ckr or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      error           <= '0;
      error_magnitude <= '0;
      error_negative  <= 1'b0;
      sat_early       <= 1'b0;
      sat_late        <= 1'b0;
    end else begin
      error           <= decoded_error;
      error_magnitude <= decoded_magnitude;
      error_negative  <= decoded_negative;
      sat_early       <= decoded_early;
      sat_late        <= decoded_late;
    end
  end

  // REFERENCE WATCHDOG
  ref_watchdog watchdog (
    .ckr       (ckr),
    .ckr_rst_n (rst_sync_n),
    .wdclk     (wdclk),
    .rst_n     (rst_n),
    .ref_lost  (ref_lost)
  );

  synchroniser lost_sync (
    .clk   (ckr),
    .rst_n (rst_sync_n),
    .d     (ref_lost),
    .q     (ref_lost_seen)
  );

  // SEQUENCER, GAINS AND FREQUENCY CHECK
  sequencer control (
    .clk                 (ckr),
    .rst_n               (rst_sync_n),
    .mode                (mode),
    .ratio               (ratio_valid),
    .preset_valid        (preset_valid),
    .preset_coarse       (preset_coarse),
    .preset_fine         (preset_fine),
    .preset_khat         (preset_khat),
    .error               (error),
    .sat_early           (sat_early),
    .sat_late            (sat_late),
    .integrator_code     (integrator[22:11]),
    .kg                  (kg),
    .gains_ready         (gains_ready),
    .gains_soon          (gains_soon),
    .locked              (detect_locked),
    .lost                (detect_lost),
    .ref_lost            (ref_lost_seen),
    .window_done         (window_done),
    .window_count        (window_count),
    .window_start        (window_start),
    .window_abort        (window_abort),
    .window              (window),
    .state               (state),
    .band                (band),
    .load                (load),
    .load_code           (load_code),
    .run                 (run),
    .slide               (slide),
    .offset              (offset),
    .offset_negative     (offset_negative),
    .correct             (correct),
    .correction          (correction),
    .correction_negative (correction_negative),
    .restart             (restart),
    .gains_start         (gains_start),
    .khat                (khat),
    .detect_enable       (detect_enable),
    .cal_fail            (cal_fail),
    .check_failed        (check_failed),
    .last_count          (last_count)
  );

  loop_gain gains (
    .clk   (ckr),
    .rst_n (rst_sync_n),
    .start (gains_start),
    .ratio (ratio_valid),
    .khat  (khat),
    .kp    (kp),
    .ki    (ki),
    .kpi   (kpi),
    .kg    (kg),
    .ready (gains_ready),
    .soon  (gains_soon)
  );

  count_window counter (
    .clk     (ckr),
    .rst_n   (rst_sync_n),
    .start   (window_start),
    .abort   (window_abort),
    .window  (window),
    .count   (count),
    .cnt_en  (cnt_en),
    .cnt_clr (cnt_clr),
    .done    (window_done),
    .result  (window_count)
  );

  lock_detect detector (
    .clk        (ckr),
    .rst_n      (rst_sync_n),
    .enable     (detect_enable),
    .error      (error),
    .code_whole (modulator_code[11:7]),
    .locked     (detect_locked),
    .lost       (detect_lost)
  );

  assign locked = detect_locked && (state == TRACK || state == ACQUIRE);

  // FILTER AND FINE CODE
  pi_filter filter (
    .clk                 (ckr),
    .rst_n               (rst_sync_n),
    .load                (load),
    .load_code           (load_code),
    .run                 (run),
    .magnitude           (error_magnitude),
    .negative            (error_negative),
    .sat_early           (sat_early),
    .sat_late            (sat_late),
    .kp                  (kp),
    .ki                  (ki),
    .kpi                 (kpi),
    .slide               (slide),
    .offset              (offset),
    .offset_negative     (offset_negative),
    .correct             (correct),
    .correction          (correction),
    .correction_negative (correction_negative),
    .code_base           (code_base),
    .step                (step),
    .step_negative       (step_negative),
    .integrator          (integrator)
  );

  sigma_delta modulator (
    .clk           (ckr),
    .rst_n         (rst_sync_n),
    .code_base     (code_base),
    .step          (step),
    .step_negative (step_negative),
    .dithered_code (dithered_code),
    .code          (modulator_code)
  );

  thermometer decoder (
    .code  (dithered_code[7:3]),
    .cells (cells)
  );

  // DCO CODE REGISTERS
  // In reset they load the starting codes at every edge while the outputs
  // bypass them, so the DCO sees its stored codes from the moment reset is
  // asserted, before ckr runs. The bypass has a decoder of its own to keep
  // the filter off the ports. A cold start runs band 32 at fine 16.
  assign start_coarse = (preset_valid || mode == 2'd2) ? preset_coarse : 6'd32;
  assign start_fine   = (preset_valid || mode == 2'd2) ? (preset_fine > CODE_MAX ? CODE_MAX : preset_fine)
                                                       : 12'd2048;

  thermometer start_decoder (
    .code  (start_fine[11:7]),
    .cells (start_cells)
  );

  // The filter's code is 0 until its first load, so the fine registers
  // keep the starting code from reset release until then.
  always_ff @(posedge ckr) begin
    if (!rst_sync_n)
      code_loaded <= 1'b0;
    else if (load)
      code_loaded <= 1'b1;
  end

  always_ff @(posedge ckr) begin
    if (!rst_sync_n) begin
      fine_th_q  <= start_cells;
      fine_sub_q <= start_fine[6:4];
      coarse_q   <= start_coarse;
      p_q        <= ratio_valid[2:0];
      p_long_q   <= ratio_valid == 4'd15 ? 3'd7 : ratio_valid[2:0] + 3'd1;
    end else begin
      if (load || code_loaded) begin
        fine_th_q  <= cells;
        fine_sub_q <= dithered_code[2:0];
      end
      if (load) begin
        coarse_q <= band;
        p_q      <= ratio_valid[2:0];
        p_long_q <= ratio_valid == 4'd15 ? 3'd7 : ratio_valid[2:0] + 3'd1;
      end
    end
  end

  assign fine_code = (rst_sync_n && code_loaded) ? modulator_code : start_fine;
  assign fine_th  = rst_sync_n ? fine_th_q  : start_cells;
  assign fine_sub = rst_sync_n ? fine_sub_q : start_fine[6:4];
  assign coarse   = rst_sync_n ? coarse_q   : start_coarse;
  // ALIGN COUNT
  // p is one higher while restart is high, so the count after restart is
  // N - 2 rather than the divider's own N - 3, and fb's first edge lands
  // within about half a DCO period of mid-TDC instead of one period early.
  // p falls back 1.2 to 3.7 DCO periods into the next count, early enough for
  // that count to be N. At N = 15 the count stays N - 3.
  assign p        = !rst_sync_n ? ratio_valid[2:0] : (restart ? p_long_q : p_q);

  // DCO on and bias up from reset
  assign dco_en  = 1'b1;
  assign bias_pd = 1'b0;

endmodule
