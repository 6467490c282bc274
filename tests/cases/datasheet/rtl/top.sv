// Case logic top.
module donq_ctrl (
  input  logic       ref_clk,
  input  logic [1:0] band_in,  // two bits
  output logic [1:0] band,
  output logic       lock
);
  assign band = band_in;
  assign lock = 1'b0;
endmodule
