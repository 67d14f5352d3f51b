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
  // the prefix result at position i is the carry into bit i.
  wire [LEVELS:0][WIDTH:0] generate_bits;
  wire [LEVELS:0][WIDTH:0] propagate_bits;

  assign generate_bits[0]  = {a & b, carry_in};
  assign propagate_bits[0] = {a ^ b, 1'b0};

  for (genvar level = 0; level < LEVELS; level++) begin : prefix_level
    localparam int SPAN = 1 << level;
    for (genvar i = 0; i <= WIDTH; i++) begin : prefix_bit
      if (i >= SPAN) begin : merge
        assign generate_bits[level + 1][i] = generate_bits[level][i]
            | (propagate_bits[level][i] & generate_bits[level][i - SPAN]);
        assign propagate_bits[level + 1][i] = propagate_bits[level][i] & propagate_bits[level][i - SPAN];
      end else begin : pass
        assign generate_bits[level + 1][i]  = generate_bits[level][i];
        assign propagate_bits[level + 1][i] = propagate_bits[level][i];
      end
    end
  end

  assign sum       = (a ^ b) ^ generate_bits[LEVELS][WIDTH-1:0];
  assign carry_out = generate_bits[LEVELS][WIDTH];

endmodule
