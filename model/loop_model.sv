// Loop model: the logic RTL closed around the real-number DCO, divider, TDC and retimer.
`timescale 1ns / 1fs

module loop_model;

  localparam real REF_PERIOD_NS = 10.0;
  localparam real FIRST_EDGE_NS = 2.0;

  // STIMULUS
  int    ratio_arg;
  int    coarse_arg;
  int    fine_arg;
  int    khat_arg;
  real   reset_release;     // reference cycles
  int    shift_cycle;
  int    close_cycle;
  int    step_cycle;        // after the close
  int    end_cycle;         // after the close
  real   phase_step_ps;
  real   frequency_step;    // relative
  real   middle_ps;
  string record_path;
  int    record;

  initial begin
    if (!$value$plusargs("ratio=%d", ratio_arg) || ratio_arg < 8 || ratio_arg > 15)
      $fatal(1, "loop_model: +ratio=N with N from 8 to 15 is required");
    if (!$value$plusargs("coarse=%d", coarse_arg) || coarse_arg < 0 || coarse_arg > 63)
      $fatal(1, "loop_model: +coarse=B with B from 0 to 63 is required");
    if (!$value$plusargs("fine16=%d", fine_arg) || fine_arg < 0 || fine_arg > 496)
      $fatal(1, "loop_model: +fine16=F with F from 0 to 496 is required");
    if (!$value$plusargs("khat256=%d", khat_arg) || khat_arg < 1 || khat_arg > 65535)
      $fatal(1, "loop_model: +khat256=K with K from 1 to 65535 is required");
    if (!$value$plusargs("reset_release=%f", reset_release))
      $fatal(1, "loop_model: +reset_release=CYCLES is required");
    if (!$value$plusargs("shift_cycle=%d", shift_cycle))
      $fatal(1, "loop_model: +shift_cycle=C is required");
    if (!$value$plusargs("close_cycle=%d", close_cycle) || close_cycle <= shift_cycle)
      $fatal(1, "loop_model: +close_cycle=C after the shift cycle is required");
    if (!$value$plusargs("step_cycle=%d", step_cycle))
      $fatal(1, "loop_model: +step_cycle=C is required");
    if (!$value$plusargs("end_cycle=%d", end_cycle) || end_cycle < 1)
      $fatal(1, "loop_model: +end_cycle=C is required");
    if (!$value$plusargs("phase_step_ps=%f", phase_step_ps))
      $fatal(1, "loop_model: +phase_step_ps=P is required");
    if (!$value$plusargs("frequency_step=%f", frequency_step))
      $fatal(1, "loop_model: +frequency_step=R is required");
    if (!$value$plusargs("tdc_mid_ps=%f", middle_ps))
      $fatal(1, "loop_model: +tdc_mid_ps=M is required");
    if (!$value$plusargs("record=%s", record_path))
      $fatal(1, "loop_model: +record=FILE is required");
    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "loop_model: cannot open %s", record_path);
    $fdisplay(record, "# cycle ones phase_ps fine state");
  end

  // BLOCKS
  logic              ref_clk;
  logic              clk;
  logic              fb;
  logic              ckr;
  logic              rst_n;
  logic              hold;
  logic [15:0]       q;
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

  taimen_logic logic_top (
    .clk           (ckr),
    .rst_n         (rst_n),
    .hold          (hold),
    .tdc_q         (q),
    .count         (10'd0),
    .ratio         (4'(ratio_arg)),
    .preset_coarse (6'(coarse_arg)),
    .preset_fine   (9'(fine_arg)),
    .preset_khat   (16'(khat_arg)),
    .fine_th       (fine_th),
    .coarse        (coarse),
    .p             (p),
    .restart       (restart),
    .cnt_en        (cnt_en),
    .cnt_clr       (cnt_clr),
    .dco_en        (dco_en),
    .bias_pd       (bias_pd),
    .error         (error),
    .saturated     (saturated),
    .fine_code     (fine_code),
    .integrator    (integrator),
    .state         (state)
  );

  dco_model dco (
    .enable  (1'b1),
    .coarse  (coarse),
    .fine_th (fine_th),
    .clk     (clk)
  );

  divider_model divider (
    .clk     (clk),
    .p       (p),
    .restart (restart),
    .fb      (fb)
  );

  tdc_model tdc (
    .ref_clk (ref_clk),
    .fb      (fb),
    .q       (q)
  );

  retimer_model retimer (
    .ref_clk (ref_clk),
    .clk     (clk),
    .ckr     (ckr)
  );

  // The bias and the DCO stay on from reset, as in the macro
  always @(posedge ckr)
    if (rst_n === 1'b1 && (dco_en !== 1'b1 || bias_pd !== 1'b0))
      $fatal(1, "loop_model: the logic turned the DCO off at %0t", $realtime);

  // REFERENCE
  // As in the transistor bench: the run stops before the close, takes fb's
  // period and moves the reference so that fb trails it by the TDC's middle
  // plus the phase step at the close, keeping fb's own drift until then.
  int  cycle;
  real fb_edges [2];
  real last_ref;

  always @(posedge fb) begin
    fb_edges[0] = fb_edges[1];
    fb_edges[1] = $realtime;
  end

  task automatic reference_edge(input real period);
    ref_clk = 1'b1;
    last_ref = $realtime;
    #(0.5 * period);
    ref_clk = 1'b0;
    #(0.5 * period);
    cycle++;
  endtask

  initial begin
    real fb_period;
    real fb_next;
    real settle_end;
    real shift_at;
    real middle_ns;

    middle_ns = (middle_ps + phase_step_ps) * 1e-3;
    ref_clk = 1'b0;
    hold = 1'b1;
    rst_n = 1'b1;
    cycle = 0;
    fb_edges[0] = 0.0;
    fb_edges[1] = 0.0;
    #0.3 rst_n = 1'b0;
    fork
      begin
        #(FIRST_EDGE_NS - 0.3 + (reset_release + 0.5) * REF_PERIOD_NS);
        rst_n = 1'b1;
      end
      begin
        #(FIRST_EDGE_NS - 0.3);
        repeat (shift_cycle - 1) reference_edge(REF_PERIOD_NS);
        ref_clk = 1'b1;
        last_ref = $realtime;
        #(0.5 * REF_PERIOD_NS);
        ref_clk = 1'b0;
        #(0.1 * REF_PERIOD_NS);
      end
    join

    // SHIFT
    settle_end = $realtime + 3.0;
    cycle++;
    fb_period = fb_edges[1] - fb_edges[0];
    if (fb_period < 0.5 * REF_PERIOD_NS)
      $fatal(1, "loop_model: fb is not running before the shift");
    fb_next = fb_edges[1];
    while (fb_next < settle_end + middle_ns)
      fb_next += fb_period;
    shift_at = fb_next - middle_ns + (close_cycle - shift_cycle) * (fb_period - REF_PERIOD_NS);
    #(shift_at - $realtime);
    fork
      begin
        #((close_cycle - shift_cycle - 0.5) * REF_PERIOD_NS);
        hold = 1'b0;
      end
      begin
        repeat (close_cycle + step_cycle - shift_cycle) reference_edge(REF_PERIOD_NS);
        repeat (end_cycle - step_cycle + 2) reference_edge(REF_PERIOD_NS / (1.0 + frequency_step));
      end
    join
    $fclose(record);
    $finish;
  end

  // RECORD
  // One line a reference cycle from the close on, at the ckr edge that takes
  // the TDC word: the ones count and fb's offset from the reference edge.
  real phase_ps;

  always @(posedge fb) phase_ps = ($realtime - last_ref) * 1e3;

  always @(posedge ckr)
    if (cycle >= close_cycle && cycle < close_cycle + end_cycle + 1)
      $fdisplay(record, "%0d %0d %.3f %.4f %0d", cycle, $countones(q), phase_ps,
                fine_code / 16.0, state);

endmodule
