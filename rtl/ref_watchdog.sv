// Reference watchdog: a Gray count of ckr edges must move as seen from wdclk.
module ref_watchdog (
  input  logic ckr,
  input  logic ckr_rst_n,   // reset of the ckr domain, released on ckr
  input  logic wdclk,       // fb/4, 8 to 60 MHz
  input  logic rst_n,       // asynchronous, released here on wdclk
  output logic ref_lost     // wdclk domain
);

  localparam int LIMIT = 8;   // wdclk cycles without a change

  // CKR DOMAIN
  logic [4:0] binary;
  logic [4:0] gray;          // a register, so each ckr edge moves one bit

  always_ff @(posedge ckr or negedge ckr_rst_n) begin
    if (!ckr_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 5'd1;
      gray   <= (binary + 5'd1) ^ ((binary + 5'd1) >> 1);
    end
  end

  // WDCLK DOMAIN
  logic [1:0] reset_sync;
  logic       wd_rst_n;
  logic [4:0] seen;
  logic [4:0] previous;
  logic [3:0] idle;
  logic       moved;
  logic       moved_before;

  always_ff @(posedge wdclk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign wd_rst_n = reset_sync[1];

  // Each bit of a Gray count crosses on its own, so a sample is the count
  // before or after the edge that moves it.
  synchroniser #(.WIDTH(5)) gray_sync (
    .clk   (wdclk),
    .rst_n (wd_rst_n),
    .d     (gray),
    .q     (seen)
  );

  assign moved = seen != previous;

  // ref_lost rises after LIMIT samples without a move and falls after two
  // moves in a row, so the ckr domain, which stops with the reference, sees
  // it for several of its own cycles once the reference is back.
  always_ff @(posedge wdclk or negedge wd_rst_n) begin
    if (!wd_rst_n) begin
      previous     <= '0;
      idle         <= '0;
      moved_before <= 1'b0;
      ref_lost     <= 1'b0;
    end else begin
      previous     <= seen;
      moved_before <= moved;
      idle         <= moved ? '0 : (idle == 4'(LIMIT) ? idle : idle + 4'd1);
      if (!moved && idle == 4'(LIMIT - 1))
        ref_lost <= 1'b1;
      else if (moved && moved_before)
        ref_lost <= 1'b0;
    end
  end

endmodule
