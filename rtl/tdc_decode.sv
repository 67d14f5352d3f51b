// Thermometer-to-error decode of the TDC word.
module tdc_decode (
  input  logic [15:0]       q,
  output logic signed [4:0] error,     // TDC steps, -8 to +8
  output logic [3:0]        magnitude, // abs(error), 0 to 8
  output logic              negative,  // error below zero
  output logic              sat_early, // fb ahead of every tap
  output logic              sat_late   // fb behind every tap
);

  logic [4:0] ones;
  logic       falling_edge;

  // Ones count as a balanced tree, which is shorter than a running sum
  // and ignores bubbles.
  logic [1:0] pairs [8];
  logic [2:0] quads [4];
  logic [3:0] octets [2];

  always_comb begin
    for (int i = 0; i < 8; i++)
      pairs[i] = {1'b0, q[2 * i]} + {1'b0, q[2 * i + 1]};
    for (int i = 0; i < 4; i++)
      quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    for (int i = 0; i < 2; i++)
      octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
    ones = {1'b0, octets[0]} + {1'b0, octets[1]};
  end

  // The falling reference edge inside the line leaves the first tap low and
  // the last one high, so fb is over half a period late. Any other word with
  // leading zeros is a bubble and reads by its ones count.
  assign falling_edge = !q[0] && q[15];

  assign sat_late  = falling_edge || (ones == 5'd16);
  assign sat_early = !falling_edge && (ones == 5'd0);
  assign error     = sat_late ? 5'sd8 : 5'($signed({1'b0, ones}) - 6'sd8);

  // The magnitude comes straight from the count, with no second carry chain
  // after the subtraction: ones - 8 from eight up, 8 - ones below.
  logic       upper;
  logic [2:0] below_eight;

  assign upper       = ones[4] || ones[3];
  assign below_eight = 3'd0 - ones[2:0];
  assign negative    = !sat_late && !upper;
  assign magnitude   = sat_late ? 4'd8
                       : (upper ? {ones[4], ones[2:0]} : {ones[2:0] == 3'd0, below_eight});

endmodule
