// Lock and loss-of-lock detection on the decoded TDC error.
module lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic signed [4:0] error,
  input  logic [4:0]        code_whole,  // whole part of the fine code
  output logic              locked,
  output logic              lost
);

  localparam int LOCK_CYCLES = 32;
  localparam int LOST_CYCLES = 4;
  localparam int RAIL_CYCLES = 16;

  logic [5:0] near_count;
  logic [2:0] far_count;
  logic [4:0] rail_count;
  logic       near;
  logic       far;
  logic       rail;

  assign near = error >= -5'sd1 && error <= 5'sd1;
  assign far  = error >= 5'sd6 || error <= -5'sd6;
  assign rail = code_whole == 5'd0 || code_whole == 5'd31;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      near_count <= '0;
      far_count  <= '0;
      rail_count <= '0;
      locked     <= 1'b0;
      lost       <= 1'b0;
    end else if (!enable) begin
      near_count <= '0;
      far_count  <= '0;
      rail_count <= '0;
      locked     <= 1'b0;
      lost       <= 1'b0;
    end else begin
      near_count <= near ? (near_count == 6'(LOCK_CYCLES) ? near_count : near_count + 6'd1) : '0;
      far_count  <= far ? (far_count == 3'(LOST_CYCLES) ? far_count : far_count + 3'd1) : '0;
      rail_count <= rail ? (rail_count == 5'(RAIL_CYCLES) ? rail_count : rail_count + 5'd1) : '0;
      // Lock is lost only once it has been declared
      if (locked && ((far_count == 3'(LOST_CYCLES - 1) && far)
                     || (rail_count == 5'(RAIL_CYCLES - 1) && rail))) begin
        locked <= 1'b0;
        lost   <= 1'b1;
      end else if (!locked && near && near_count >= 6'(LOCK_CYCLES - 1)) begin
        locked <= 1'b1;
        lost   <= 1'b0;
      end
    end
  end

endmodule
