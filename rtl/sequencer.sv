// Start-up sequencer: load, settle, align, then the closed loop.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       gains_ready,
  output logic [3:0] state,
  output logic       load,     // presets to DCO, filter and gain divider
  output logic       run,      // loop closed
  output logic       restart,  // divider restart, one cycle high
  output logic       cnt_en,
  output logic       cnt_clr,
  output logic       dco_en,
  output logic       bias_pd
);

  localparam logic [3:0] LOAD   = 4'd0;
  localparam logic [3:0] SETTLE = 4'd1;
  localparam logic [3:0] ALIGN  = 4'd2;
  localparam logic [3:0] TRACK  = 4'd3;

  localparam logic [1:0] SETTLE_LAST = 2'd2;  // three cycles at least
  localparam logic [1:0] ALIGN_LAST  = 2'd2;  // three cycles in all

  logic [1:0] step;

  // load and run are flops of their own because the code stage, the
  // longest path at the slow corner, starts at them.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= LOAD;
      step    <= '0;
      restart <= 1'b0;
      load    <= 1'b1;
      run     <= 1'b0;
    end else begin
      case (state)
        LOAD: begin
          state <= SETTLE;
          step  <= '0;
          load  <= 1'b0;
        end
        SETTLE: begin
          if (step != SETTLE_LAST)
            step <= step + 2'd1;
          else if (gains_ready) begin
            state   <= ALIGN;
            step    <= '0;
            restart <= 1'b1;
          end
        end
        ALIGN: begin
          restart <= 1'b0;
          step    <= step + 2'd1;
          if (step == ALIGN_LAST) begin
            state <= TRACK;
            run   <= 1'b1;
          end
        end
        default: begin
          state <= TRACK;
          run   <= 1'b1;
        end
      endcase
    end
  end

  // DCO on and counter idle from reset
  assign dco_en  = 1'b1;
  assign bias_pd = 1'b0;
  assign cnt_en  = 1'b0;
  assign cnt_clr = 1'b1;

endmodule
