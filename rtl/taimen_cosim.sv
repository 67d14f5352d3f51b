// Icarus wrapper of taimen_logic for ngspice d_cosim.
`timescale 1ns / 1ps

// The ivlng shim keeps 32 bits a port, so the output word is split in two.
// Listed high part first, the nodes still run from out[44] to out[0].
module taimen_cosim (
  input  logic [28:0]  in,
  output logic [44:32] out_high,
  output logic [31:0]  out_low
);

  logic              ckr;
  logic              rst_n;
  logic              hold;
  logic [15:0]       tdc_q;
  logic [9:0]        count;

  logic [3:0]        ratio;
  logic [5:0]        preset_coarse;
  logic [8:0]        preset_fine;
  logic [15:0]       preset_khat;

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

  integer ratio_arg;
  integer coarse_arg;
  integer fine_arg;
  integer khat_arg;
  string  trace_path;
  integer trace_file;

  // BIT MAP
  assign ckr   = in[0];
  assign rst_n = in[1];
  assign hold  = in[2];
  assign tdc_q = in[18:3];
  assign count = in[28:19];

  assign {out_high, out_low} = {bias_pd, dco_en, cnt_clr, cnt_en, restart, p, coarse, fine_th};

  // PRESETS
  initial begin
    trace_file = 0;
    if (!$value$plusargs("ratio=%d", ratio_arg) || ratio_arg < 8 || ratio_arg > 15)
      $fatal(1, "taimen_cosim: +ratio=N with N from 8 to 15 is required");
    if (!$value$plusargs("coarse=%d", coarse_arg) || coarse_arg < 0 || coarse_arg > 63)
      $fatal(1, "taimen_cosim: +coarse=B with B from 0 to 63 is required");
    if (!$value$plusargs("fine16=%d", fine_arg) || fine_arg < 0 || fine_arg > 496)
      $fatal(1, "taimen_cosim: +fine16=F with F from 0 to 496 is required");
    if (!$value$plusargs("khat256=%d", khat_arg) || khat_arg < 1 || khat_arg > 65535)
      $fatal(1, "taimen_cosim: +khat256=K with K from 1 to 65535 is required");
    ratio         = 4'(ratio_arg);
    preset_coarse = 6'(coarse_arg);
    preset_fine   = 9'(fine_arg);
    preset_khat   = 16'(khat_arg);

    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "taimen_cosim: cannot open trace file %s", trace_path);
      $fdisplay(trace_file, "# time_ns error saturated fine integrator state");
      $fflush(trace_file);
    end
  end

  taimen_logic logic_top (
    .clk           (ckr),
    .rst_n         (rst_n),
    .hold          (hold),
    .tdc_q         (tdc_q),
    .count         (count),
    .ratio         (ratio),
    .preset_coarse (preset_coarse),
    .preset_fine   (preset_fine),
    .preset_khat   (preset_khat),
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

  // TRACE
  // A code is taken three edges after the edge that took its TDC word, so a
  // line is written then, just after the edge, and gives the earlier edge's
  // time with its error beside the code and integrator taken now.
  realtime           edge_time;
  realtime           sample_time [4];
  logic signed [4:0] sample_error [3];
  logic              sample_saturated [3];
  integer            edges_out_of_reset;

  initial edges_out_of_reset = 0;

  always @(posedge ckr) begin
    edge_time = $realtime;
    #0.001;
    for (int i = 0; i < 3; i++)
      sample_time[i] = sample_time[i + 1];
    sample_time[3] = edge_time;
    for (int i = 0; i < 2; i++) begin
      sample_error[i]     = sample_error[i + 1];
      sample_saturated[i] = sample_saturated[i + 1];
    end
    sample_error[2]     = error;
    sample_saturated[2] = saturated;
    edges_out_of_reset  = logic_top.rst_sync_n ? edges_out_of_reset + 1 : 0;
    if (trace_file != 0 && edges_out_of_reset > 3) begin
      $fdisplay(trace_file, "%.3f %0d %0d %.4f %.6f %0d", sample_time[0], sample_error[0],
                sample_saturated[0], fine_code / 16.0, integrator / 262144.0, state);
      $fflush(trace_file);
    end
  end

endmodule
