// Sequential dividers that scale the loop gains by N over K_hat.
module loop_gain (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [3:0]  ratio,  // N
  input  logic [15:0] khat,   // u8.8 TDC steps per fine code at N = 1
  output logic [17:0] kp,     // u2.16
  output logic [17:0] ki,     // u0.18
  output logic [20:0] kpi,    // Kp + Ki, u3.18
  output logic [17:0] kg,     // N/K_hat, u5.13, fine codes per TDC step a cycle
  output logic        ready,
  output logic        soon    // ready within three cycles
);

  localparam int QUOTIENT_BITS = 18;
  localparam int LANES         = 3;

  localparam logic [12:0] ALPHA = 13'd4588;  // 0.070 as u0.16
  localparam logic [10:0] BETA  = 11'd1468;  // 1.4e-3 as u0.20

  // Kp = ALPHA*N*2^8/khat, Ki = BETA*N*2^6/khat and Kg = N*2^21/khat, one
  // quotient bit a cycle in each lane. A quotient that needs a 19th bit
  // saturates.
  logic [25:0] dividend [LANES];
  logic        overflow [LANES];
  logic [15:0] remainder [LANES];
  logic [17:0] work [LANES];       // dividend bits in, quotient bits out
  logic [16:0] shifted [LANES];
  logic [16:0] difference [LANES];
  logic        fits [LANES];
  logic        saturated [LANES];
  logic [17:0] quotient [LANES];
  logic [15:0] divisor;
  logic [4:0]  steps_left;
  logic        busy;

  assign dividend[0] = 26'(ratio * ALPHA) << 8;
  assign dividend[1] = 26'(ratio * BETA) << 6;
  assign dividend[2] = 26'(ratio) << 21;

  // DIVIDER LANES
  for (genvar lane = 0; lane < LANES; lane++) begin : divider_lane
    assign overflow[lane] = (dividend[lane] >> QUOTIENT_BITS) >= 26'(khat);
    assign shifted[lane]  = {remainder[lane], work[lane][QUOTIENT_BITS-1]};
    assign quotient[lane] = saturated[lane] ? '1 : work[lane];

    // The carry out of the subtraction is the compare
    prefix_adder #(.WIDTH(17)) subtractor (
      .a         (shifted[lane]),
      .b         (~{1'b0, divisor}),
      .carry_in  (1'b1),
      .sum       (difference[lane]),
      .carry_out (fits[lane])
    );
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int lane = 0; lane < LANES; lane++) begin
        remainder[lane] <= '0;
        work[lane]      <= '0;
        saturated[lane] <= 1'b0;
      end
      divisor    <= '0;
      steps_left <= '0;
      busy       <= 1'b0;
      ready      <= 1'b0;
      kp         <= '0;
      ki         <= '0;
      kpi        <= '0;
      kg         <= '0;
    end else if (start) begin
      for (int lane = 0; lane < LANES; lane++) begin
        remainder[lane] <= 16'(dividend[lane] >> QUOTIENT_BITS);
        work[lane]      <= 18'(dividend[lane]);
        saturated[lane] <= overflow[lane] || khat == '0;
      end
      divisor    <= khat;
      steps_left <= 5'(QUOTIENT_BITS);
      busy       <= 1'b1;
      ready      <= 1'b0;
    end else if (busy) begin
      if (steps_left != 0) begin
        for (int lane = 0; lane < LANES; lane++) begin
          remainder[lane] <= fits[lane] ? difference[lane][15:0] : shifted[lane][15:0];
          work[lane]      <= (work[lane] << 1) | 18'(fits[lane]);
        end
        steps_left <= steps_left - 5'd1;
      end else begin
        kp    <= quotient[0];
        ki    <= quotient[1];
        kg    <= quotient[2];
        kpi   <= {1'b0, quotient[0], 2'b00} + 21'(quotient[1]);
        busy  <= 1'b0;
        ready <= 1'b1;
      end
    end
  end

  assign soon = ready || (busy && steps_left <= 5'd2);

endmodule
