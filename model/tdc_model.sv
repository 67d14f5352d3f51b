// Flash TDC model: tap i reads the reference as it stood th_i before fb's rising edge.
`timescale 1ns / 1fs

module tdc_model (
  input  logic        ref_clk,
  input  logic        fb,
  output logic [15:0] q
);

  localparam real RESOLVE_NS = 0.3;  // bits settle inside 0.43 ns at ss
  localparam int  HISTORY    = 8;

  real threshold_ns [16];
  real edge_time [HISTORY];
  bit  edge_level [HISTORY];
  int  newest;
  real word_fb_time;                 // fb edge of the word now on q

  initial begin
    string path;
    string line;
    int    file;
    int    taps;
    real   value;

    if (!$value$plusargs("tdc_thresholds=%s", path))
      $fatal(1, "tdc_model: +tdc_thresholds=FILE is required");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tdc_model: cannot open %s", path);
    taps = 0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      if ($sscanf(line, "%f", value) != 1)
        $fatal(1, "tdc_model: unreadable line in %s: %s", path, line);
      if (taps == 16)
        $fatal(1, "tdc_model: %s holds more than 16 thresholds", path);
      if (taps > 0 && !(value * 1e-3 > threshold_ns[taps - 1]))
        $fatal(1, "tdc_model: thresholds in %s must rise", path);
      threshold_ns[taps] = value * 1e-3;
      taps++;
    end
    $fclose(file);
    if (taps != 16)
      $fatal(1, "tdc_model: %s holds %0d thresholds, not 16", path, taps);
    for (int i = 0; i < HISTORY; i++) begin
      edge_time[i] = -1.0e9;
      edge_level[i] = 1'b0;
    end
    newest = 0;
    word_fb_time = -1.0;
    q = 16'h00ff;
  end

  always @(ref_clk) begin
    newest = (newest + 1) % HISTORY;
    edge_time[newest] = $realtime;
    edge_level[newest] = (ref_clk === 1'b1);
  end

  // The model covers the whole reference period, so a saturated word is a
  // result here: all zeros early, all ones late, and the falling edge inside
  // the line past half a period. Tap i takes the level of the latest
  // reference edge at or before th_i ahead of fb. The taps look further back
  // in turn, so one walk back through the history serves all 16, and it is
  // written inline because an automatic function call costs Icarus far more
  // than the search.
  always @(posedge fb) begin
    logic [15:0] word;
    real         seen;
    int          slot;
    int          age;

    seen = $realtime;
    slot = newest;
    age = 0;
    for (int i = 0; i < 16; i++) begin
      while (age < HISTORY && edge_time[slot] > seen - threshold_ns[i]) begin
        slot = (slot == 0) ? HISTORY - 1 : slot - 1;
        age++;
      end
      word[i] = (age < HISTORY) ? edge_level[slot] : 1'b0;
    end
    q <= #(RESOLVE_NS) word;
    word_fb_time <= #(RESOLVE_NS) seen;
  end

endmodule
