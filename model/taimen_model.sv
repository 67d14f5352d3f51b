// Behavioural model of the macro closed around the logic RTL, for start-up and loop scenarios.
`timescale 1ns / 1fs

module taimen_model;

  localparam real REF_PERIOD_NS = 10.0;
  localparam real FIRST_EDGE_NS = 5.0;

  // SCENARIO
  int    ratio_arg;
  int    mode_arg;
  int    valid_arg;
  int    coarse_arg;
  int    fine_arg;
  int    khat_arg;
  int    start_phase;
  real   ref_start_ns;
  real   ref_stop_ns;
  real   ref_stop_len_ns;
  real   phase_step_ps;
  real   phase_step_ns;
  real   freq_step;
  real   freq_step_ns;
  real   pm_amp_ps;
  real   pm_freq_hz;
  real   reset_ns;
  real   stop_ns;
  string trace_path;
  string events_path;
  int    trace_file;
  int    events_file;

  function automatic real real_arg(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

  initial begin
    if (!$value$plusargs("ratio=%d", ratio_arg) || ratio_arg < 8 || ratio_arg > 15)
      $fatal(1, "taimen_model: +ratio=N with N from 8 to 15 is required");
    if (!$value$plusargs("mode=%d", mode_arg) || mode_arg < 0 || mode_arg > 2)
      $fatal(1, "taimen_model: +mode=M with M from 0 to 2 is required");
    if (!$value$plusargs("preset_valid=%d", valid_arg) || valid_arg < 0 || valid_arg > 1)
      $fatal(1, "taimen_model: +preset_valid=V with V 0 or 1 is required");
    if (!$value$plusargs("preset_coarse=%d", coarse_arg) || coarse_arg < 0 || coarse_arg > 63)
      $fatal(1, "taimen_model: +preset_coarse=B with B from 0 to 63 is required");
    if (!$value$plusargs("preset_fine128=%d", fine_arg) || fine_arg < 0 || fine_arg > 4095)
      $fatal(1, "taimen_model: +preset_fine128=F with F from 0 to 4095 is required");
    if (!$value$plusargs("preset_khat256=%d", khat_arg) || khat_arg < 1 || khat_arg > 65535)
      $fatal(1, "taimen_model: +preset_khat256=K with K from 1 to 65535 is required");
    if (!$value$plusargs("start_phase16=%d", start_phase))
      start_phase = 0;
    if (start_phase < 0 || start_phase > 15)
      $fatal(1, "taimen_model: +start_phase16=P with P from 0 to 15");
    ref_start_ns    = real_arg("ref_start_ns", 0.0);
    ref_stop_ns     = real_arg("ref_stop_ns", -1.0);
    ref_stop_len_ns = real_arg("ref_stop_len_ns", 0.0);
    if (ref_stop_ns >= 0.0 && ref_stop_len_ns <= 0.0)
      $fatal(1, "taimen_model: +ref_stop_ns needs +ref_stop_len_ns=L with L > 0");
    phase_step_ps = real_arg("phase_step_ps", 0.0);
    phase_step_ns = real_arg("phase_step_ns", 0.0);
    freq_step     = real_arg("freq_step", 0.0);
    freq_step_ns  = real_arg("freq_step_ns", 0.0);
    if (freq_step <= -1.0)
      $fatal(1, "taimen_model: +freq_step=%f stops the reference", freq_step);
    pm_amp_ps     = real_arg("pm_amp_ps", 0.0);
    pm_freq_hz    = real_arg("pm_freq_hz", 0.0);
    reset_ns      = real_arg("reset_ns", 20.0);
    stop_ns       = real_arg("stop_ns", -1.0);
    if (stop_ns <= reset_ns)
      $fatal(1, "taimen_model: +stop_ns=T after the reset is required");
    if (!$value$plusargs("trace=%s", trace_path))
      $fatal(1, "taimen_model: +trace=FILE is required");
    trace_file = $fopen(trace_path, "w");
    if (trace_file == 0)
      $fatal(1, "taimen_model: cannot open %s", trace_path);
    $fdisplay(trace_file, "# cycle ref_ns fb_ns e sat state locked ref_lost cal_fail check_failed coarse fine128 khat256");
    events_file = 0;
    if ($value$plusargs("events=%s", events_path)) begin
      events_file = $fopen(events_path, "w");
      if (events_file == 0)
        $fatal(1, "taimen_model: cannot open %s", events_path);
      $fdisplay(events_file, "# time_ns signal value");
    end
  end

  // BLOCKS
  logic        ref_clk;
  logic        clk;
  logic        fb;
  logic        ckr;
  logic        wdclk;
  logic        rst_n;
  logic [15:0] q;
  logic [9:0]  count;
  logic        bias_pd;
  logic        dco_en;
  logic [5:0]  coarse;
  logic [30:0] fine_th;
  logic [2:0]  fine_sub;
  logic [2:0]  p;
  logic        restart;
  logic        cnt_en;
  logic        cnt_clr;
  logic        locked;
  logic        ref_lost;
  logic        cal_fail;
  logic        check_failed;
  logic [3:0]  state;
  logic [11:0] fine_code;
  logic [15:0] khat;
  logic [10:0] last_count;

  taimen_logic logic_top (
    .ckr           (ckr),
    .rst_n         (rst_n),
    .wdclk         (wdclk),
    .tdc_q         (q),
    .count         (count),
    .ratio         (4'(ratio_arg)),
    .mode          (2'(mode_arg)),
    .preset_valid  (valid_arg != 0),
    .preset_coarse (6'(coarse_arg)),
    .preset_fine   (12'(fine_arg)),
    .preset_khat   (16'(khat_arg)),
    .bias_pd       (bias_pd),
    .dco_en        (dco_en),
    .coarse        (coarse),
    .fine_th       (fine_th),
    .fine_sub      (fine_sub),
    .p             (p),
    .restart       (restart),
    .cnt_en        (cnt_en),
    .cnt_clr       (cnt_clr),
    .locked        (locked),
    .ref_lost      (ref_lost),
    .cal_fail      (cal_fail),
    .check_failed  (check_failed),
    .state         (state),
    .fine_code     (fine_code),
    .khat          (khat),
    .last_count    (last_count)
  );

  // The bias and the DCO are taken as up, so the DCO runs from time 0
  dco_model dco (
    .enable   (1'b1),
    .coarse   (coarse),
    .fine_th  (fine_th),
    .fine_sub (fine_sub),
    .clk      (clk)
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

  counter_model counter (
    .clk (clk),
    .en  (cnt_en),
    .clr (cnt_clr),
    .q   (count)
  );

  watchdog_divider_model watchdog_divider (
    .fb    (fb),
    .wdclk (wdclk)
  );

  always @(posedge ckr)
    if (rst_n === 1'b1 && (dco_en !== 1'b1 || bias_pd !== 1'b0))
      $fatal(1, "taimen_model: the logic turned the DCO or bias off at %0t", $realtime);

  // RESET
  // rst_n falls just after time 0, so the flops see an edge.
  initial begin
    rst_n = 1'b1;
    #0.001 rst_n = 1'b0;
    #(reset_ns - 0.001) rst_n = 1'b1;
  end

  // REFERENCE
  // Rising edges lie on a 10 ns grid from FIRST_EDGE_NS plus P/16 of the
  // DCO's period at its starting codes, moved by the phase step and the
  // phase modulation; the frequency step shortens the grid after its time.
  real last_ref_rise;

  function automatic bit stopped_at(input real moment);
    return ref_stop_ns >= 0.0 && moment >= ref_stop_ns && moment < ref_stop_ns + ref_stop_len_ns;
  endfunction

  // Optional edge noise, in fs, one number a line for successive rising edges
  real ref_noise_fs [$];
  bit  ref_noisy;

  initial begin
    string path;
    string line;
    int    file;
    real   value;

    ref_noisy = $value$plusargs("ref_noise=%s", path);
    if (ref_noisy) begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "taimen_model: cannot open %s", path);
      while ($fgets(line, file)) begin
        if (line.len() == 0 || line[0] == "#" || line == "\n")
          continue;
        if ($sscanf(line, "%f", value) != 1)
          $fatal(1, "taimen_model: unreadable line in %s: %s", path, line);
        ref_noise_fs.push_back(value);
      end
      $fclose(file);
    end
  end

  initial begin
    real nominal;
    real period;
    real rise;
    real fall;
    real dco_period_ns;
    real start_x;

    ref_clk = 1'b0;
    last_ref_rise = -1.0;
    #0.01;
    start_x = dco.code_position(coarse, fine_th, fine_sub);
    dco_period_ns = 1.0e9 / dco.frequency_at(start_x);
    nominal = FIRST_EDGE_NS + start_phase / 16.0 * dco_period_ns;
    forever begin
      period = (freq_step != 0.0 && nominal >= freq_step_ns) ? REF_PERIOD_NS / (1.0 + freq_step)
                                                             : REF_PERIOD_NS;
      rise = nominal;
      if (phase_step_ps != 0.0 && nominal > phase_step_ns)
        rise -= phase_step_ps * 1e-3;
      if (pm_amp_ps != 0.0)
        rise += pm_amp_ps * 1e-3 * $sin(2.0 * 3.141592653589793 * pm_freq_hz * nominal * 1e-9);
      if (ref_noisy) begin
        if (ref_noise_fs.size() == 0)
          $fatal(1, "taimen_model: the reference noise file ran out at %0t", $realtime);
        rise += ref_noise_fs.pop_front() * 1e-6;
      end
      fall = rise + 0.5 * period;
      if (rise >= ref_start_ns && !stopped_at(rise)) begin
        if (rise > $realtime)
          #(rise - $realtime);
        ref_clk = 1'b1;
        last_ref_rise = $realtime;
        // a stop that begins while the reference is high cuts the pulse
        if (ref_stop_ns >= 0.0 && ref_stop_ns > rise && ref_stop_ns < fall)
          fall = ref_stop_ns;
        #(fall - $realtime);
        ref_clk = 1'b0;
      end
      nominal += period;
    end
  end

  // TRACE
  // One line per rising ckr edge after reset, written just after the edge:
  // the reference edge this ckr edge retimed, the fb edge of the TDC word the
  // logic took at it, that word's decode, and the logic's state and codes.
  logic signed [4:0] decoded;
  logic              early;
  logic              late;
  int                cycle;
  real               previous_ckr;

  tdc_decode trace_decode (
    .q         (q),
    .error     (decoded),
    .magnitude (),
    .negative  (),
    .sat_early (early),
    .sat_late  (late)
  );

  initial begin
    cycle = 0;
    previous_ckr = -1.0;
  end

  always @(posedge ckr) begin
    logic signed [4:0] word_error;
    logic              word_saturated;
    real               fb_time;
    real               edge_time;

    edge_time = $realtime;
    word_error = decoded;
    word_saturated = early || late;
    fb_time = tdc.word_fb_time;
    #0.001;
    if (rst_n === 1'b1) begin
      if (fb_time < previous_ckr || fb_time < 0.0)
        $fdisplay(trace_file, "%0d %.4f nan %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle,
                  last_ref_rise, word_error, word_saturated, state, locked, ref_lost, cal_fail,
                  check_failed, coarse, fine_code, khat);
      else
        $fdisplay(trace_file, "%0d %.4f %.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle,
                  last_ref_rise, fb_time, word_error, word_saturated, state, locked, ref_lost,
                  cal_fail, check_failed, coarse, fine_code, khat);
      cycle++;
    end
    previous_ckr = edge_time;
  end

  // EVENTS
  // Status changes with their times, including those while ckr is stopped.
  always @(ref_lost or locked or cal_fail or check_failed or state)
    if (events_file != 0 && rst_n === 1'b1)
      $fdisplay(events_file, "%.4f state %0d locked %0d ref_lost %0d cal_fail %0d check_failed %0d",
                $realtime, state, locked, ref_lost, cal_fail, check_failed);

  // END
  initial begin
    #0.02;
    #(stop_ns - $realtime);
    $fclose(trace_file);
    if (events_file != 0)
      $fclose(events_file);
    $finish;
  end

endmodule
