// Real-number DCO: frequency from a table fitted to the whole macro at the run's corner.
`timescale 1ns / 1fs

module dco_model (
  input  logic        enable,
  input  logic [5:0]  coarse,
  input  logic [30:0] fine_th,
  output logic        clk
);

  localparam int MAX_POINTS = 32;

  int  band;
  int  points;
  int  codes [MAX_POINTS];
  real hertz [MAX_POINTS];

  // TABLE
  // One band, fine codes one apart: "band B" then "code hertz" lines.
  initial begin
    string path;
    int    file;
    int    code;
    real   value;

    if (!$value$plusargs("dco_table=%s", path))
      $fatal(1, "dco_model: +dco_table=FILE is required");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "dco_model: cannot open %s", path);
    if ($fscanf(file, "band %d\n", band) != 1)
      $fatal(1, "dco_model: %s does not start with a band line", path);
    points = 0;
    while ($fscanf(file, "%d %f\n", code, value) == 2) begin
      if (points == MAX_POINTS)
        $fatal(1, "dco_model: more than %0d points in %s", MAX_POINTS, path);
      if (points > 0 && (code != codes[points - 1] + 1 || value <= hertz[points - 1]))
        $fatal(1, "dco_model: codes must rise by one and frequency with them (%s)", path);
      codes[points] = code;
      hertz[points] = value;
      points++;
    end
    $fclose(file);
    if (points < 2)
      $fatal(1, "dco_model: %s holds fewer than two points", path);
  end

  // FREQUENCY
  // The fit holds only inside the table, so a code outside it stops the run.
  function automatic real frequency(input logic [5:0] band_code, input logic [30:0] cells);
    int ones;

    if ($isunknown(band_code) || $isunknown(cells))
      $fatal(1, "dco_model: unknown code at %0t", $realtime);
    if ((cells & (cells + 31'd1)) != 0)
      $fatal(1, "dco_model: fine code %b is not a thermometer code", cells);
    if (band_code != band)
      $fatal(1, "dco_model: band %0d, but the table holds band %0d", band_code, band);
    ones = $countones(cells);
    if (ones < codes[0] || ones > codes[points - 1])
      $fatal(1, "dco_model: fine code %0d outside the fitted %0d to %0d at %0t", ones, codes[0],
             codes[points - 1], $realtime);
    return hertz[ones - codes[0]];
  endfunction

  // OSCILLATOR
  // Each half period takes the code present at its start.
  initial begin
    clk = 1'b0;
    wait (enable === 1'b1 && !$isunknown(fine_th) && !$isunknown(coarse));
    forever begin
      #(0.5e9 / frequency(coarse, fine_th));
      clk = !clk;
    end
  end

endmodule
