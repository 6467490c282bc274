// Gray count of fb_clk, read in the reference domain.
module fb_count (
  input  logic       ref_clk,
  input  logic       rst_n,      // raw reset pin, asserted asynchronously
  input  logic       ref_rst_n,  // released on ref_clk
  input  logic       fb_clk,
  output logic [9:0] fb_value
);

  // FEEDBACK DOMAIN
  logic [1:0] fb_reset_sync;
  logic       fb_rst_n;
  logic [9:0] count;
  logic [9:0] gray;
  logic [9:0] count_next;

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign fb_rst_n   = fb_reset_sync[1];
  assign count_next = count + 10'd1;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

  // REFERENCE DOMAIN
  // Only the registered Gray word crosses, so a read taken during an fb_clk edge is the old or
  // the new count and never a mix of the two.
  logic [9:0] gray_meta;
  logic [9:0] gray_sync;
  logic [9:0] binary;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < 10; i++) binary[i] = ^(gray_sync >> i);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) fb_value <= '0;
    else            fb_value <= binary;

endmodule
