// First-order sigma-delta from a fine code with fractional bits to a whole code.
module sigma_delta (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [13:0] code_base,      // u6.8
  input  logic [13:0] step,           // u6.8, magnitude
  input  logic        step_negative,
  output logic [4:0]  whole,          // taken at the next edge
  output logic [8:0]  code            // u5.4, last code taken
);

  logic [3:0]  residue;
  logic [15:0] step_term;
  logic [15:0] dither_term;
  logic [15:0] sum;                   // s7.8
  logic [15:0] partial_sum;
  logic [15:0] partial_carry;
  logic [15:0] dithered;              // s7.8
  logic        below;
  logic        above;
  logic [8:0]  code_next;
  logic [3:0]  residue_next;
  logic [4:0]  dithered_whole;
  logic [3:0]  dithered_residue;
  logic [8:0]  sum_code;

  // The code sum and the dithered sum are formed side by side so that the
  // clamp does not sit between two carry chains. The code keeps four
  // fractional bits and so does the residue. A negative step enters
  // inverted, and its carry rides in the free low bit of the residue term.
  assign step_term   = step_negative ? ~{2'b00, step} : {2'b00, step};
  assign dither_term = {8'd0, residue, 3'd0, step_negative};

  prefix_adder #(.WIDTH(16)) code_adder (
    .a         ({2'b00, code_base}),
    .b         (step_term),
    .carry_in  (step_negative),
    .sum       (sum),
    .carry_out ()
  );

  assign partial_sum   = {2'b00, code_base} ^ step_term ^ dither_term;
  assign partial_carry = (({2'b00, code_base} & step_term) | ({2'b00, code_base} & dither_term)
                          | (step_term & dither_term)) << 1;

  prefix_adder #(.WIDTH(16)) dither_adder (
    .a         (partial_sum),
    .b         (partial_carry),
    .carry_in  (1'b0),
    .sum       (dithered),
    .carry_out ()
  );

  assign dithered_whole   = dithered[12:8];
  assign dithered_residue = dithered[7:4];
  assign sum_code         = sum[12:4];

  // CLAMP TO 0 TO 31.0
  assign below = sum[15];
  assign above = !sum[15] && (sum[14:13] != '0 || (sum[12:8] == 5'd31 && sum[7:0] != '0));

  always_comb begin
    if (below) begin
      whole        = 5'd0;
      code_next    = 9'd0;
      residue_next = residue;
    end else if (above) begin
      whole        = 5'd31;
      code_next    = 9'd496;
      residue_next = residue;
    end else begin
      whole        = dithered_whole;
      code_next    = sum_code;
      residue_next = dithered_residue;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      code    <= '0;
    end else begin
      residue <= residue_next;
      code    <= code_next;
    end
  end

endmodule
