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
  // the prefix result at position i is the carry into bit i. The network is
  // one process, which simulates far faster than a net for every node and
  // synthesises to the same gates.
  logic [WIDTH:0] generate_bits;
  logic [WIDTH:0] propagate_bits;
  logic [WIDTH:0] next_generate;
  logic [WIDTH:0] next_propagate;

  always_comb begin
    generate_bits  = {a & b, carry_in};
    propagate_bits = {a ^ b, 1'b0};
    for (int level = 0; level < LEVELS; level++) begin
      next_generate  = generate_bits;
      next_propagate = propagate_bits;
      for (int i = 0; i <= WIDTH; i++) begin
        if (i >= (1 << level)) begin
          next_generate[i]  = generate_bits[i] | (propagate_bits[i] & generate_bits[i - (1 << level)]);
          next_propagate[i] = propagate_bits[i] & propagate_bits[i - (1 << level)];
        end
      end
      generate_bits  = next_generate;
      propagate_bits = next_propagate;
    end
  end

  assign sum       = (a ^ b) ^ generate_bits[WIDTH-1:0];
  assign carry_out = generate_bits[WIDTH];

endmodule
