// Gain times an error magnitude of 0 to 8 with one adder.
module error_product #(
  parameter int GAIN_WIDTH = 13
) (
  input  logic [GAIN_WIDTH-1:0] gain,
  input  logic [3:0]            magnitude,  // 0 to 8
  output logic [GAIN_WIDTH+2:0] product
);

  localparam int WIDTH = GAIN_WIDTH + 3;

  logic [1:0]       shift_first;
  logic             use_first;
  logic             shift_second;
  logic             use_second;
  logic             subtract;
  logic [WIDTH-1:0] first_term;
  logic [WIDTH-1:0] second_term;

  // Each magnitude as one or two signed powers of two (3 = 4 - 1, 6 = 8 - 2)
  always_comb begin
    {use_first, shift_first, use_second, shift_second, subtract} = '0;
    case (magnitude)
      4'd1: {use_first, shift_first} = {1'b1, 2'd0};
      4'd2: {use_first, shift_first} = {1'b1, 2'd1};
      4'd3: {use_first, shift_first, use_second, shift_second, subtract} = {1'b1, 2'd2, 1'b1, 1'b0, 1'b1};
      4'd4: {use_first, shift_first} = {1'b1, 2'd2};
      4'd5: {use_first, shift_first, use_second, shift_second} = {1'b1, 2'd2, 1'b1, 1'b0};
      4'd6: {use_first, shift_first, use_second, shift_second, subtract} = {1'b1, 2'd3, 1'b1, 1'b1, 1'b1};
      4'd7: {use_first, shift_first, use_second, shift_second, subtract} = {1'b1, 2'd3, 1'b1, 1'b0, 1'b1};
      4'd8: {use_first, shift_first} = {1'b1, 2'd3};
      default: ;
    endcase
  end

  assign first_term  = use_first ? WIDTH'(gain) << shift_first : '0;
  assign second_term = use_second ? WIDTH'(gain) << shift_second : '0;

  prefix_adder #(.WIDTH(WIDTH)) adder (
    .a         (first_term),
    .b         (subtract ? ~second_term : second_term),
    .carry_in  (subtract),
    .sum       (product),
    .carry_out ()
  );

endmodule
