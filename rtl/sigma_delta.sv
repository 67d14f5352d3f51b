// First-order sigma-delta from a fine code with seven fractional bits to eighths of a unit.
module sigma_delta (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [13:0] code_base,      // u6.8
  input  logic [13:0] step,           // u6.8, magnitude
  input  logic        step_negative,
  output logic [7:0]  dithered_code,  // u5.3, taken at the next edge
  output logic [11:0] code            // u5.7, last code taken
);

  localparam logic [11:0] CODE_MAX = {5'd31, 7'b1110000};  // 31.875

  logic [3:0]  residue;               // below an eighth, in 1/128
  logic [15:0] step_term;
  logic [15:0] dither_term;
  logic [15:0] sum;                   // s7.8
  logic [15:0] partial_sum;
  logic [15:0] partial_carry;
  logic [15:0] dithered;              // s7.8
  logic        below;
  logic        above;
  logic [11:0] code_next;
  logic [3:0]  residue_next;
  logic [7:0]  dithered_inside;
  logic [3:0]  residue_inside;
  logic [11:0] sum_code;

  // The code sum and the dithered sum are formed side by side so that the
  // clamp does not sit between two carry chains. The code keeps seven
  // fractional bits, the output three and the residue the four between. A
  // negative step enters inverted with its carry in both adders.
  assign step_term   = step_negative ? ~{2'b00, step} : {2'b00, step};
  assign dither_term = {11'd0, residue, 1'b0};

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
    .carry_in  (step_negative),
    .sum       (dithered),
    .carry_out ()
  );

  assign dithered_inside = dithered[12:5];
  assign residue_inside  = dithered[4:1];
  assign sum_code        = sum[12:1];

  // CLAMP TO 0 TO 31.875
  assign below = sum[15];
  assign above = !sum[15] && (sum[14:13] != '0 || sum_code > CODE_MAX);

  always_comb begin
    if (below) begin
      dithered_code = '0;
      code_next     = '0;
      residue_next  = residue;
    end else if (above) begin
      dithered_code = CODE_MAX[11:4];
      code_next     = CODE_MAX;
      residue_next  = residue;
    end else begin
      dithered_code = dithered_inside;
      code_next     = sum_code;
      residue_next  = residue_inside;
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
