// Whole fine code to the DCO's unit-cell thermometer.
module thermometer (
  input  logic [4:0]  code,
  output logic [30:0] cells  // cells[k] = code > k
);

  always_comb begin
    for (int k = 0; k < 31; k++)
      cells[k] = code > 5'(k);
  end

endmodule
