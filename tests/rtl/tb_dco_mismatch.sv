// DCO model with the DAC's cell errors of a file; the table holds 1 GHz + 1 MHz x.
`timescale 1ns / 1fs

module tb_dco_mismatch;
  `include "checks.svh"

  logic        dco_clk;
  logic [5:0]  coarse = 6'd17;
  logic [30:0] fine_th = '0;
  logic [2:0]  fine_sub = '0;
  real         rises [$];
  real         unit_error [31];
  real         sub_error [3];
  real         period;
  real         expected;
  real         x;
  real         carry;
  real         value;
  int          file;
  int          index;
  string       kind;
  string       line;

  dco_model dco (.enable(1'b1), .coarse(coarse), .fine_th(fine_th), .fine_sub(fine_sub),
                 .clk(dco_clk));
  always @(posedge dco_clk) rises.push_back($realtime);

  function automatic real mean_period(input int skip);
    return (rises[rises.size() - 1] - rises[skip]) / (rises.size() - 1 - skip);
  endfunction

  task automatic measure(input int code, input int sub);
    fine_th = 31'((32'd1 << code) - 1);
    fine_sub = 3'(sub);
    rises.delete();
    #30;
    period = mean_period(15);
  endtask

  // the model's file, or another one, read here for the expected positions
  initial begin
    string path;
    if (!$value$plusargs("expected_errors=%s", path))
      void'($value$plusargs("dac_errors=%s", path));
    file = $fopen(path, "r");
    while ($fgets(line, file))
      if (line[0] != "#" && $sscanf(line, "%s %d %f", kind, index, value) == 3) begin
        if (kind == "unit")
          unit_error[index] = value;
        else
          sub_error[index] = value;
      end
    $fclose(file);
  end

  initial begin
    #1;
    for (int code = 0; code <= 31; code += 6) begin
      for (int sub = 0; sub < 8; sub += 7) begin
        measure(code, sub);
        x = 16 * 17 + code;
        for (int k = 0; k < code; k++)
          x += unit_error[k];
        for (int j = 0; j < 3; j++)
          if (sub[j])
            x += 0.125 * (1 << j) + sub_error[j];
        expected = 1.0 / (1.0 + 1e-3 * x);
        `CHECK(period > 0.99999 * expected && period < 1.00001 * expected,
               $sformatf("code %0d sub %0d: period %.7f ns, expected %.7f", code, sub, period,
                         expected))
      end
    end

    // the carry from fine 12 sub 7 to fine 13 goes the way the errors say
    x = 1.0 + unit_error[12] - 0.875;
    for (int j = 0; j < 3; j++)
      x -= sub_error[j];
    measure(12, 7);
    carry = period;
    measure(13, 0);
    `CHECK((x < 0.0) == (period > carry),
           $sformatf("the carry went the wrong way: %.7f against %.7f ns for a step of %.3f unit",
                     period, carry, x))
    `FINISH("dco_mismatch")
  end
endmodule
