// Watchdog divider model: wdclk is fb divided by four.
`timescale 1ns / 1fs

module watchdog_divider_model (
  input  logic fb,
  output logic wdclk
);

  logic [1:0] state;

  initial state = '0;

  always @(posedge fb) state <= state + 2'd1;

  assign wdclk = state[1];

endmodule
