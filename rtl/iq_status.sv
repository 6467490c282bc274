// Synchroniser for the I-leads-Q flop.
module iq_status (
  input  logic clk,
  input  logic rst_n,
  input  logic iq_q,
  output logic iq_lead
);

  logic iq_meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      iq_meta <= 1'b0;
      iq_lead <= 1'b0;
    end else begin
      iq_meta <= iq_q;
      iq_lead <= iq_meta;
    end

endmodule
