// Icarus wrapper of taimen_logic for ngspice d_cosim.
`timescale 1ns / 1ps

// The ivlng shim keeps 32 bits a port, so the output word is split in two.
// Listed high part first, the nodes still run from out[47] to out[0].
module taimen_cosim (
  input  logic [28:0]  in,
  output logic [47:32] out_high,
  output logic [31:0]  out_low
);

  logic        ckr;
  logic        rst_n;
  logic        wdclk;
  logic [15:0] tdc_q;
  logic [9:0]  count;

  logic [3:0]  ratio;
  logic [1:0]  mode;
  logic        preset_valid;
  logic [5:0]  preset_coarse;
  logic [11:0] preset_fine;
  logic [15:0] preset_khat;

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

  integer ratio_arg;
  integer mode_arg;
  integer valid_arg;
  integer coarse_arg;
  integer fine_arg;
  integer khat_arg;
  string  trace_path;
  integer trace_file;

  // BIT MAP
  assign ckr   = in[0];
  assign rst_n = in[1];
  assign wdclk = in[2];
  assign tdc_q = in[18:3];
  assign count = in[28:19];

  assign {out_high, out_low} = {bias_pd, dco_en, cnt_clr, cnt_en, restart, p, coarse, fine_sub, fine_th};

  // SETTINGS
  initial begin
    trace_file = 0;
    if (!$value$plusargs("ratio=%d", ratio_arg) || ratio_arg < 8 || ratio_arg > 15)
      $fatal(1, "taimen_cosim: +ratio=N with N from 8 to 15 is required");
    if (!$value$plusargs("mode=%d", mode_arg))
      mode_arg = 0;
    if (mode_arg < 0 || mode_arg > 2)
      $fatal(1, "taimen_cosim: +mode=M takes M from 0 to 2");
    if (!$value$plusargs("preset_valid=%d", valid_arg))
      valid_arg = 1;
    if (valid_arg < 0 || valid_arg > 1)
      $fatal(1, "taimen_cosim: +preset_valid=V takes V 0 or 1");
    if (!$value$plusargs("preset_coarse=%d", coarse_arg) || coarse_arg < 0 || coarse_arg > 63)
      $fatal(1, "taimen_cosim: +preset_coarse=B with B from 0 to 63 is required");
    if (!$value$plusargs("preset_fine128=%d", fine_arg) || fine_arg < 0 || fine_arg > 4095)
      $fatal(1, "taimen_cosim: +preset_fine128=F with F from 0 to 4095 is required");
    if (!$value$plusargs("preset_khat256=%d", khat_arg) || khat_arg < 1 || khat_arg > 65535)
      $fatal(1, "taimen_cosim: +preset_khat256=K with K from 1 to 65535 is required");
    ratio         = 4'(ratio_arg);
    mode          = 2'(mode_arg);
    preset_valid  = valid_arg != 0;
    preset_coarse = 6'(coarse_arg);
    preset_fine   = 12'(fine_arg);
    preset_khat   = 16'(khat_arg);

    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "taimen_cosim: cannot open trace file %s", trace_path);
      $fdisplay(trace_file, "# cycle time_ns e sat state locked ref_lost cal_fail check_failed coarse fine128 khat256");
      $fflush(trace_file);
    end
  end

  taimen_logic logic_top (
    .ckr           (ckr),
    .rst_n         (rst_n),
    .wdclk         (wdclk),
    .tdc_q         (tdc_q),
    .count         (count),
    .ratio         (ratio),
    .mode          (mode),
    .preset_valid  (preset_valid),
    .preset_coarse (preset_coarse),
    .preset_fine   (preset_fine),
    .preset_khat   (preset_khat),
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

  // TRACE
  // One line per ckr edge after reset, written just after it: the edge's
  // time, the decode of the TDC word taken at it, and the state and codes.
  logic signed [4:0] decoded;
  logic              early;
  logic              late;
  integer            cycle;

  tdc_decode trace_decode (
    .q         (tdc_q),
    .error     (decoded),
    .magnitude (),
    .negative  (),
    .sat_early (early),
    .sat_late  (late)
  );

  initial cycle = 0;

  always @(posedge ckr) begin
    realtime           edge_time;
    logic signed [4:0] word_error;
    logic              word_saturated;

    edge_time      = $realtime;
    word_error     = decoded;
    word_saturated = early || late;
    #0.001;
    if (trace_file != 0 && rst_n === 1'b1) begin
      $fdisplay(trace_file, "%0d %.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, edge_time,
                word_error, word_saturated, state, locked, ref_lost, cal_fail, check_failed, coarse,
                fine_code, khat);
      $fflush(trace_file);
      cycle = cycle + 1;
    end
  end

endmodule
