`timescale 1ns / 1ps

module tb_tdc_decode;
  `include "checks.svh"

  logic [15:0]       q;
  logic signed [4:0] error;
  logic [3:0]        magnitude;
  logic              negative;
  logic              sat_early;
  logic              sat_late;

  tdc_decode dut (.q(q), .error(error), .magnitude(magnitude), .negative(negative),
                  .sat_early(sat_early), .sat_late(sat_late));

  // Magnitude and sign agree with the error for every word
  always @(q) begin
    #0.5;
    `CHECK(magnitude == (error < 0 ? -error : error) && negative == (error < 0),
           $sformatf("word %b: error %0d, magnitude %0d, negative %b", q, error, magnitude, negative))
  end

  function automatic logic [15:0] thermometer_word(int ones);
    return 16'((17'd1 << ones) - 17'd1);
  endfunction

  initial begin
    // EVERY ONES COUNT
    for (int ones = 0; ones <= 16; ones++) begin
      q = thermometer_word(ones);
      #1;
      `CHECK(error === 5'(ones - 8), $sformatf("ones %0d gave error %0d", ones, error))
      `CHECK(sat_early === (ones == 0), $sformatf("ones %0d sat_early %b", ones, sat_early))
      `CHECK(sat_late === (ones == 16), $sformatf("ones %0d sat_late %b", ones, sat_late))
    end

    // BUBBLE IN THE LINE
    q = 16'b0000_0000_1101_1111;
    #1;
    `CHECK(error === -5'sd1 && !sat_early && !sat_late, $sformatf("bubble gave %0d", error))

    // BUBBLE WORDS WITH LEADING ZEROS
    // Only q[0] low with q[15] high is the falling edge; a low first tap under
    // an ordinary thermometer is a bubble and reads by its ones count.
    for (int ones = 2; ones <= 15; ones++) begin
      q = thermometer_word(ones) & ~16'd1;
      #1;
      `CHECK(!sat_late && !sat_early && error === 5'(ones - 1 - 8),
             $sformatf("bubble word %b gave %0d late %b", q, error, sat_late))
    end
    q = 16'b0000_0000_0000_0010;
    #1;
    `CHECK(error === -5'sd7 && !sat_late && !sat_early, $sformatf("one bubble at tap 0 gave %0d", error))
    q = 16'b0000_0000_0011_0000;
    #1;
    `CHECK(error === -5'sd6 && !sat_late, "two ones inside the line read as the falling edge")

    // FALLING EDGE: q[0] low and q[15] high
    foreach (q[i]) begin
      if (i == 0) continue;
      q = 16'hffff << i;
      #1;
      `CHECK(sat_late === 1'b1 && sat_early === 1'b0, $sformatf("falling edge %b not late", q))
      `CHECK(error === 5'sd8, $sformatf("falling edge %b gave %0d", q, error))
    end
    q = 16'b1000_0000_0000_0000;
    #1;
    `CHECK(sat_late === 1'b1 && error === 5'sd8, "lone last tap not saturated")
    q = 16'b1000_0000_0000_0001;
    #1;
    `CHECK(!sat_late && error === -5'sd6, "q[0] high is no falling edge")

    `FINISH("tdc_decode")
  end
endmodule
