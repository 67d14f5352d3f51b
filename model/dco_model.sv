// Real-number DCO: frequency from the fitted table over every band, with the DAC's first-order lag.
`timescale 1ns / 1fs

module dco_model (
  input  logic        enable,
  input  logic [5:0]  coarse,
  input  logic [30:0] fine_th,
  input  logic [2:0]  fine_sub,
  output logic        clk
);

  localparam int ROWS = 1040;

  real hertz [ROWS];
  real table_temp;
  real run_temp;
  real tau_ns;
  real unit_error;
  real divider_max_hz;
  real counter_max_hz;
  real jitter_fs [$];
  bit  noisy;
  real frequency_now;      // lagged
  real last_x;
  real unit_share [31];    // fine unit cell k, in nominal units
  real sub_share [3];      // sub-LSB cell j, in nominal units
  real fine_x [32];        // the first c unit cells together
  real sub_x [8];

  // TABLE AND LIMITS
  function automatic void read_table(input string path);
    int    file;
    int    rows;
    int    row;
    real   value;
    string line;
    bit    have_temp;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "dco_model: cannot open %s", path);
    rows = 0;
    have_temp = 0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      if (!have_temp) begin
        if ($sscanf(line, "temp_c %f", table_temp) != 1)
          $fatal(1, "dco_model: %s must give temp_c before its rows", path);
        have_temp = 1;
      end else begin
        if ($sscanf(line, "%d %f", row, value) != 2)
          $fatal(1, "dco_model: unreadable line in %s: %s", path, line);
        if (rows == ROWS || row != rows)
          $fatal(1, "dco_model: %s row %0d where row %0d was due", path, row, rows);
        if (rows > 0 && !(value > hertz[rows - 1]))
          $fatal(1, "dco_model: %s frequency does not rise at row %0d", path, row);
        hertz[rows] = value;
        rows++;
      end
    end
    $fclose(file);
    if (rows != ROWS)
      $fatal(1, "dco_model: %s holds %0d rows, not %0d", path, rows, ROWS);
  endfunction

  function automatic void read_noise(input string path);
    int    file;
    real   value;
    string line;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "dco_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      if ($sscanf(line, "%f", value) != 1)
        $fatal(1, "dco_model: unreadable line in %s: %s", path, line);
      jitter_fs.push_back(value);
    end
    $fclose(file);
  endfunction

  // DAC MISMATCH
  function automatic real sub_weight(input int j);
    return 0.125 * (1 << j);
  endfunction

  // One line a cell, "unit K E" for K = 0 to 30 and "sub J E" for J = 0 to 2,
  // E the cell's error in nominal fine units. A unit cell within half a unit
  // of its nominal and a sub-LSB cell within its own weight still add current.
  function automatic void read_dac_errors(input string path);
    int    file;
    int    index;
    int    units;
    int    subs;
    real   value;
    bit    seen [34];
    string kind;
    string line;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "dco_model: cannot open %s", path);
    units = 0;
    subs = 0;
    for (int i = 0; i < 34; i++)
      seen[i] = 1'b0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      if ($sscanf(line, "%s %d %f", kind, index, value) != 3)
        $fatal(1, "dco_model: unreadable line in %s: %s", path, line);
      if (kind == "unit") begin
        if (index < 0 || index > 30 || seen[index])
          $fatal(1, "dco_model: %s gives unit cell %0d twice or out of 0 to 30", path, index);
        if (value <= -0.5 || value >= 0.5)
          $fatal(1, "dco_model: unit cell %0d error %f lies outside -0.5 to 0.5", index, value);
        seen[index] = 1'b1;
        unit_share[index] = 1.0 + value;
        units++;
      end else if (kind == "sub") begin
        if (index < 0 || index > 2 || seen[31 + index])
          $fatal(1, "dco_model: %s gives sub-LSB cell %0d twice or out of 0 to 2", path, index);
        if (value <= -sub_weight(index) || value >= sub_weight(index))
          $fatal(1, "dco_model: sub-LSB cell %0d error %f lies outside its weight %f", index,
                 value, sub_weight(index));
        seen[31 + index] = 1'b1;
        sub_share[index] = sub_weight(index) + value;
        subs++;
      end else
        $fatal(1, "dco_model: %s names a cell kind %s, not unit or sub", path, kind);
    end
    $fclose(file);
    if (units != 31 || subs != 3)
      $fatal(1, "dco_model: %s gives %0d unit and %0d sub-LSB cells, not 31 and 3", path, units,
             subs);
  endfunction

  initial begin
    string path;
    real   limit_ghz;
    real   tau_ps;

    if (!$value$plusargs("dco_table=%s", path))
      $fatal(1, "dco_model: +dco_table=FILE is required");
    read_table(path);
    if (!$value$plusargs("temp_c=%f", run_temp))
      $fatal(1, "dco_model: +temp_c=T is required");
    if (run_temp > table_temp + 0.5 || run_temp < table_temp - 0.5)
      $fatal(1, "dco_model: run at %.1f C on a table measured at %.1f C", run_temp, table_temp);
    if (!$value$plusargs("dac_tau_ps=%f", tau_ps) || tau_ps < 0.0)
      $fatal(1, "dco_model: +dac_tau_ps=T with T >= 0 is required");
    tau_ns = tau_ps * 1e-3;
    if (!$value$plusargs("divider_max_ghz=%f", limit_ghz) || limit_ghz <= 0.0)
      $fatal(1, "dco_model: +divider_max_ghz=F is required");
    divider_max_hz = limit_ghz * 1e9;
    if (!$value$plusargs("counter_max_ghz=%f", limit_ghz) || limit_ghz <= 0.0)
      $fatal(1, "dco_model: +counter_max_ghz=F is required");
    counter_max_hz = limit_ghz * 1e9;
    if (!$value$plusargs("band_unit_error=%f", unit_error))
      unit_error = 0.0;
    if (unit_error <= -16.0)
      $fatal(1, "dco_model: +band_unit_error=%f leaves no band step", unit_error);
    noisy = $value$plusargs("dco_noise=%s", path);
    if (noisy)
      read_noise(path);

    for (int k = 0; k < 31; k++)
      unit_share[k] = 1.0;
    for (int j = 0; j < 3; j++)
      sub_share[j] = sub_weight(j);
    if ($value$plusargs("dac_errors=%s", path))
      read_dac_errors(path);
    fine_x[0] = 0.0;
    for (int c = 1; c <= 31; c++)
      fine_x[c] = fine_x[c - 1] + unit_share[c - 1];
    for (int s = 0; s < 8; s++)
      sub_x[s] = (s[0] ? sub_share[0] : 0.0) + (s[1] ? sub_share[1] : 0.0)
                 + (s[2] ? sub_share[2] : 0.0);
  end

  // FREQUENCY
  // x = (16 + E) coarse + the shares of the unit cells that are on and of
  // the sub-LSB cells, (16 + E) coarse + ones + sub/8 without mismatch, linear
  // between rows and beyond the last one along its segment.
  function automatic real code_position(input logic [5:0] band, input logic [30:0] cells,
                                        input logic [2:0] sub);
    if ((^{band, cells, sub}) === 1'bx)
      $fatal(1, "dco_model: unknown code at %0t", $realtime);
    if ((cells & (cells + 31'd1)) != 0)
      $fatal(1, "dco_model: fine code %b is not a thermometer code at %0t", cells, $realtime);
    return (16.0 + unit_error) * band + fine_x[$countones(cells)] + sub_x[sub];
  endfunction

  function automatic real frequency_at(input real x);
    int index;
    index = $rtoi(x);
    if (index >= ROWS - 1)
      return hertz[ROWS - 1] + (x - (ROWS - 1)) * (hertz[ROWS - 1] - hertz[ROWS - 2]);
    return hertz[index] + (x - index) * (hertz[index + 1] - hertz[index]);
  endfunction

  function automatic void check_limits(input real value);
    if (value > divider_max_hz)
      $fatal(1, "dco_model: %.4f GHz at %0t is above the divider's %.4f GHz", value * 1e-9,
             $realtime, divider_max_hz * 1e-9);
    if (value > counter_max_hz)
      $fatal(1, "dco_model: %.4f GHz at %0t is above the counter's %.4f GHz", value * 1e-9,
             $realtime, counter_max_hz * 1e-9);
  endfunction

  // OSCILLATOR
  // Each half period takes the code present at its start. The frequency
  // approaches the code's own with the DAC's time constant, taken at the
  // middle of the half period. The code is decoded again only when it has
  // changed, and the limits are checked inline, because an automatic
  // function call costs Icarus far more than the arithmetic in it.
  initial begin
    real         target;
    real         middle;
    real         half_ns;
    real         guess_ns;
    real         jitter_ns;
    bit          high;
    logic [39:0] code_seen;

    clk = 1'b0;
    wait ((^{coarse, fine_th, fine_sub}) !== 1'bx);
    code_seen = {coarse, fine_th, fine_sub};
    last_x = code_position(coarse, fine_th, fine_sub);
    frequency_now = frequency_at(last_x);
    target = frequency_now;
    high = 1'b0;
    forever begin
      if (enable !== 1'b1) begin
        clk = 1'b0;
        wait (enable === 1'b1);
      end
      if ({coarse, fine_th, fine_sub} !== code_seen) begin
        code_seen = {coarse, fine_th, fine_sub};
        last_x = code_position(coarse, fine_th, fine_sub);
        target = frequency_at(last_x);
      end
      guess_ns = 0.5e9 / frequency_now;
      middle = (tau_ns > 0.0) ? target + (frequency_now - target) * $exp(-0.5 * guess_ns / tau_ns)
                              : target;
      if (middle > divider_max_hz || middle > counter_max_hz)
        check_limits(middle);
      half_ns = 0.5e9 / middle;
      frequency_now = (tau_ns > 0.0) ? target + (frequency_now - target) * $exp(-half_ns / tau_ns)
                                     : target;
      // noise lengthens each whole period, added to its low half
      if (noisy && !high) begin
        if (jitter_fs.size() == 0)
          $fatal(1, "dco_model: the noise file ran out at %0t", $realtime);
        jitter_ns = jitter_fs.pop_front() * 1e-6;
        half_ns += jitter_ns;
      end
      #(half_ns);
      high = !high;
      clk = high;
    end
  end

endmodule
