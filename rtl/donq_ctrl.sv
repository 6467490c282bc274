// Calibration and status logic of the donq clock PLL, clocked by the reference.
module donq_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       iq_q,
  input  logic       mon_lo,
  input  logic       mon_hi,
  input  logic [3:0] duty_q,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wen,
  output logic [7:0] rdata,
  output logic [3:0] band,
  output logic [1:0] cpsel,
  output logic       vco_en,
  output logic       div_rstb,
  output logic       hold,
  output logic       holdb,
  output logic       pump_en,
  output logic       mon_clk,
  output logic       duty_clk,
  output logic [5:0] trim0,
  output logic [5:0] trim90,
  output logic [5:0] trim180,
  output logic [5:0] trim270,
  output logic       lock,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       busy,
  output logic       iq_lead
);

  // RESET
  logic [1:0] reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign ref_rst_n = reset_sync[1];

  // Trim code from reset until the first duty trim, which every I-lead check of a first
  // calibration reads at. At code 48 each phase is high 38.9 to 58.1 % of the cycle in both
  // checks at every corner and crossing, over the fixed-seed mismatch samples, and iq_flop reads
  // I ahead in each (runs/iq_check.samples.txt). Lower codes shorten the pulses at ss
  // and -40 C, where they are shortest, and higher codes lengthen them at 125 C.
  localparam logic [5:0] HOLD_CODE = 6'd48;

  // REGISTERS
  logic        enable;
  logic        start;
  logic        start_taken;
  logic        manual_band;
  logic        manual_trim;
  logic        restart_on_loss;
  logic [3:0]  band_override;
  logic [23:0] trim_override;
  logic [7:0]  pump;
  logic [23:0] trims;
  logic [23:0] sar_codes;
  logic [3:0]  search_band;
  logic [9:0]  search_count;
  logic        lost;

  regs #(
    .TRIM_DEFAULT (HOLD_CODE)
  ) u_regs (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .addr            (addr),
    .wdata           (wdata),
    .wen             (wen),
    .rdata           (rdata),
    .enable          (enable),
    .start           (start),
    .start_taken     (start_taken),
    .manual_band     (manual_band),
    .manual_trim     (manual_trim),
    .restart_on_loss (restart_on_loss),
    .band_override   (band_override),
    .trim_override   (trim_override),
    .pump            (pump),
    .band            (band),
    .trims           (trims),
    .lock            (lock),
    .lost            (lost),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .iq_lead         (iq_lead),
    .busy            (busy),
    .count           (search_count)
  );

  // MEASUREMENT
  logic [9:0] fb_value;

  fb_count u_fb_count (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .ref_rst_n (ref_rst_n),
    .fb_clk    (fb_clk),
    .fb_value  (fb_value)
  );

  iq_status u_iq_status (
    .clk     (ref_clk),
    .rst_n   (ref_rst_n),
    .iq_q    (iq_q),
    .iq_lead (iq_lead)
  );

  // SEQUENCE
  logic search_start;
  logic searching;
  logic search_done;
  logic search_found;
  logic step_up;
  logic step_down;
  logic check_start;
  logic checking;
  logic check_done;
  logic too_low;
  logic too_high;
  logic lock_arm;
  logic lock_fail;
  logic trim_start;
  logic trimming;
  logic trim_done;

  sequencer u_sequencer (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .enable          (enable),
    .start           (start),
    .manual_band     (manual_band),
    .manual_trim     (manual_trim),
    .restart_on_loss (restart_on_loss),
    .start_taken     (start_taken),
    .iq_lead         (iq_lead),
    .search_start    (search_start),
    .searching       (searching),
    .search_done     (search_done),
    .search_found    (search_found),
    .band            (search_band),
    .step_up         (step_up),
    .step_down       (step_down),
    .check_start     (check_start),
    .checking        (checking),
    .check_done      (check_done),
    .too_low         (too_low),
    .too_high        (too_high),
    .lock_arm        (lock_arm),
    .lock            (lock),
    .lost            (lost),
    .lock_fail       (lock_fail),
    .trim_start      (trim_start),
    .trimming        (trimming),
    .trim_done       (trim_done),
    .vco_en          (vco_en),
    .div_rstb        (div_rstb),
    .hold            (hold),
    .holdb           (holdb),
    .pump_en         (pump_en),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .busy            (busy)
  );

  band_search u_band_search (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .start     (search_start),
    .run       (searching),
    .step_up   (step_up),
    .step_down (step_down),
    .fb_value  (fb_value),
    .band      (search_band),
    .done      (search_done),
    .found     (search_found),
    .count     (search_count)
  );

  vctrl_check u_vctrl_check (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .start    (check_start),
    .run      (checking),
    .mon_lo   (mon_lo),
    .mon_hi   (mon_hi),
    .mon_clk  (mon_clk),
    .done     (check_done),
    .too_low  (too_low),
    .too_high (too_high)
  );

  lock_detect u_lock_detect (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .arm      (lock_arm),
    .fb_value (fb_value),
    .lock     (lock),
    .lost     (lost),
    .fail     (lock_fail)
  );

  duty_sar #(
    .HOLD_CODE (HOLD_CODE)
  ) u_duty_sar (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .start    (trim_start),
    .run      (trimming),
    .duty_q   (duty_q),
    .duty_clk (duty_clk),
    .codes    (sar_codes),
    .done     (trim_done)
  );

  // ANALOG CONTROLS
  assign band  = manual_band ? band_override : search_band;
  assign cpsel = pump[2 * band[3:2] +: 2];
  assign trims = manual_trim ? trim_override : sar_codes;
  assign {trim270, trim180, trim90, trim0} = trims;

endmodule
