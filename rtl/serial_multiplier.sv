// Shift-and-add multiplier, one multiplier bit a cycle, for the sequencer's rare products.
module serial_multiplier (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [23:0] multiplicand,
  input  logic [7:0]  multiplier,
  output logic [31:0] product,
  output logic        done          // one cycle, with the product
);

  logic [31:0] addend;
  logic [7:0]  bits_left;
  logic        busy;
  logic [31:0] sum;

  prefix_adder #(.WIDTH(32)) adder (
    .a         (product),
    .b         (bits_left[0] ? addend : '0),
    .carry_in  (1'b0),
    .sum       (sum),
    .carry_out ()
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      product   <= '0;
      addend    <= '0;
      bits_left <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else if (start) begin
      product   <= '0;
      addend    <= 32'(multiplicand);
      bits_left <= multiplier;
      busy      <= 1'b1;
      done      <= 1'b0;
    end else if (busy) begin
      if (bits_left == '0) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        product   <= sum;
        addend    <= addend << 1;
        bits_left <= bits_left >> 1;
      end
    end else begin
      done <= 1'b0;
    end
  end

endmodule
