// Frequency check window: clears the edge counter, counts W reference cycles and reads it.
module count_window (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [5:0]  window,     // W, reference cycles
  input  logic [9:0]  count,      // edge counter, static when read
  output logic        cnt_en,
  output logic        cnt_clr,
  output logic        done,       // one cycle, with the result
  output logic [10:0] result      // count with the wrap restored
);

  localparam logic [5:0] WAIT_CYCLES = 6'd3;

  logic [1:0] phase;
  logic [5:0] cycles_left;
  logic       high_seen;
  logic       count_high;

  localparam logic [1:0] IDLE     = 2'd0;
  localparam logic [1:0] CLEARED  = 2'd1;
  localparam logic [1:0] COUNTING = 2'd2;
  localparam logic [1:0] SETTLING = 2'd3;

  // The counter is a 10-bit ripple counter that wraps. Its top bit stays high
  // for 512 DCO edges, many reference cycles, so a synchronised copy that was
  // seen high during the window while the bit reads low at the end marks
  // one wrap.
  synchroniser top_bit_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (count[9]),
    .q     (count_high)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      cycles_left <= '0;
      high_seen   <= 1'b0;
      cnt_en      <= 1'b0;
      cnt_clr     <= 1'b1;
      done        <= 1'b0;
      result      <= '0;
    end else if (abort) begin
      phase   <= IDLE;
      cnt_en  <= 1'b0;
      cnt_clr <= 1'b1;
      done    <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          if (start) begin
            phase     <= CLEARED;
            cnt_clr   <= 1'b0;
            high_seen <= 1'b0;
          end
        end
        CLEARED: begin
          phase       <= COUNTING;
          cnt_en      <= 1'b1;
          cycles_left <= window - 6'd1;
        end
        COUNTING: begin
          high_seen <= high_seen || count_high;
          if (cycles_left == '0) begin
            phase       <= SETTLING;
            cnt_en      <= 1'b0;
            cycles_left <= WAIT_CYCLES - 6'd1;
          end else begin
            cycles_left <= cycles_left - 6'd1;
          end
        end
        default: begin
          high_seen <= high_seen || count_high;
          if (cycles_left == '0) begin
            // The count is read several cycles after the counter stopped,
            // so it is static here although it comes from the DCO domain.
            phase   <= IDLE;
            cnt_clr <= 1'b1;
            done    <= 1'b1;
            result  <= {high_seen && !count[9], count};
          end else begin
            cycles_left <= cycles_left - 6'd1;
          end
        end
      endcase
    end
  end

endmodule
