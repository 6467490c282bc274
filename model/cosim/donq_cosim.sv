// donq_ctrl with its pins packed into vectors for ngspice's d_cosim.
module donq_cosim (
  input  logic [9:0]  pins_in,    // ref_clk, rst_n, fb_clk, iq_q, mon_lo, mon_hi, duty_q[3:0]
  output logic [17:0] pins_out,   // band[3:0], cpsel[1:0], vco_en, div_rstb, hold, holdb, pump_en,
                                  // mon_clk, duty_clk, lock, cal_done, cal_fail, busy, iq_lead
  output logic [23:0] trims       // trim270, trim180, trim90, trim0
);

  // The register bus stays idle, so the part calibrates from its reset values.
  logic [7:0] rdata;

  donq_ctrl u_ctrl (
    .ref_clk  (pins_in[9]),
    .rst_n    (pins_in[8]),
    .fb_clk   (pins_in[7]),
    .iq_q     (pins_in[6]),
    .mon_lo   (pins_in[5]),
    .mon_hi   (pins_in[4]),
    .duty_q   (pins_in[3:0]),
    .addr     (4'd0),
    .wdata    (8'd0),
    .wen      (1'b0),
    .rdata    (rdata),
    .band     (pins_out[17:14]),
    .cpsel    (pins_out[13:12]),
    .vco_en   (pins_out[11]),
    .div_rstb (pins_out[10]),
    .hold     (pins_out[9]),
    .holdb    (pins_out[8]),
    .pump_en  (pins_out[7]),
    .mon_clk  (pins_out[6]),
    .duty_clk (pins_out[5]),
    .trim0    (trims[5:0]),
    .trim90   (trims[11:6]),
    .trim180  (trims[17:12]),
    .trim270  (trims[23:18]),
    .lock     (pins_out[4]),
    .cal_done (pins_out[3]),
    .cal_fail (pins_out[2]),
    .busy     (pins_out[1]),
    .iq_lead  (pins_out[0])
  );

endmodule
