// Kogge-Stone adder for carry chains that must fit a cycle at the slow corner.
module prefix_adder #(
  parameter int WIDTH = 16
) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic             carry_in,
  output logic [WIDTH-1:0] sum,
  output logic             carry_out
);

  localparam int LEVELS = $clog2(WIDTH + 1);

  // Position 0 holds the carry in, so position i + 1 stands for bit i and
  // the prefix result at position i is the carry into bit i. Each level is
  // written on whole vectors in one process, which simulates far faster than
  // a net or a loop for every node and synthesises to the same gates. Below
  // the level's distance the shifted terms are zero, which leaves the
  // generate bits as they are and clears propagate bits whose group already
  // reaches position 0, where propagate is zero anyway.
  logic [WIDTH:0] generate_bits;
  logic [WIDTH:0] propagate_bits;

  always_comb begin
    generate_bits  = {a & b, carry_in};
    propagate_bits = {a ^ b, 1'b0};
    for (int level = 0; level < LEVELS; level++) begin
      generate_bits  = generate_bits | (propagate_bits & (generate_bits << (1 << level)));
      propagate_bits = propagate_bits & (propagate_bits << (1 << level));
    end
  end

  assign sum       = (a ^ b) ^ generate_bits[WIDTH-1:0];
  assign carry_out = generate_bits[WIDTH];

endmodule
