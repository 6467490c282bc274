`timescale 1ns / 1fs

module plant (
  input  logic       ref_clk,
  input  logic [3:0] band,
  input  logic       vco_en,
  input  logic       div_rstb,
  input  logic       hold,
  input  logic       pump_en,
  input  logic       mon_clk,
  input  logic       duty_clk,
  input  logic [5:0] trim0,
  input  logic [5:0] trim90,
  input  logic [5:0] trim180,
  input  logic [5:0] trim270,
  input  logic       lock,
  output logic       fb_clk,
  output logic       iq_q,
  output logic       mon_lo,
  output logic       mon_hi,
  output logic [3:0] duty_q
);

  localparam real HOLD_TAU_NS = 30.0;    // vctrl_ref pulling vctrl to 0.85 V
  localparam real LOOP_TAU_NS = 50.0;    // about a 2.5 MHz loop
  localparam real KVCO_NOMINAL = 0.08;   // GHz/V, scales the loop's pull on a frequency error
  localparam real LOCK_RELATIVE = 1e-5;  // frequency error at which the loop is taken as phase locked
  localparam real Q_AHEAD_FACTOR = 0.89; // a core running Q ahead is about 11 % low
  localparam real DUTY_TAU_NS = 12.0;
  localparam real DUTY_STEP_PCT = 0.158;
  localparam real V_LOW = 0.4;           // pump control window
  localparam real V_HIGH = 1.3;

  // SETTINGS
  real    ref_mhz;
  real    grid [0:31];
  real    table_ghz [0:511];
  integer points;
  real    slow_factor;        // fb_clk frequency over the reference's while phase locked
  integer stuck;              // 0 runs, 1 stuck low, 2 stuck high
  bit     q_ahead;
  integer quenches_to_fix;    // quenches after which the core runs I ahead, -1 never
  bit     flip_on_lock;
  real    hold_offset;        // relative error of the frequency under hold, as settling would give
  real    duty_raw [0:3];
  real    duty_offset [0:3];
  integer edge_code = 0;      // lowest trim code at which the converters give edges
  integer reset_code = 63;    // highest trim code at which iq_flop resets between decisions

  // STATE
  real    vctrl;
  bit     locked;
  logic [3:0] locked_band;
  real    duty_average [0:3];
  integer quenches;
  bit     started;
  logic   flop_q;             // iq_flop's output, kept while no phase clocks it

  function automatic real frequency(input logic [3:0] code, input real v);
    integer k;
    real    f;
    begin
      if (v <= grid[0]) begin
        f = table_ghz[code * 32];
      end else if (v >= grid[points - 1]) begin
        f = table_ghz[code * 32 + points - 1];
      end else begin
        k = 0;
        while (v > grid[k + 1]) k = k + 1;
        f = table_ghz[code * 32 + k]
            + (table_ghz[code * 32 + k + 1] - table_ghz[code * 32 + k]) * (v - grid[k]) / (grid[k + 1] - grid[k]);
      end
      if (q_ahead) f = f * Q_AHEAD_FACTOR;
      frequency = hold ? f * (1.0 + hold_offset) : f;
    end
  endfunction

  // Where the closed loop settles in a band, walking from 0.85 V as the loop does.
  function automatic real lock_point(input logic [3:0] code, input real f_ghz);
    real v;
    real direction;
    begin
      v = 0.85;
      direction = curve(code, v) < f_ghz ? 0.0005 : -0.0005;
      while (v > V_LOW && v < V_HIGH && (curve(code, v) < f_ghz) == (direction > 0)) v = v + direction;
      lock_point = v;
    end
  endfunction

  // The closed-loop curve, without the error under hold.
  function automatic real curve(input logic [3:0] code, input real v);
    curve = hold ? frequency(code, v) / (1.0 + hold_offset) : frequency(code, v);
  endfunction

  function automatic real target_ghz();
    target_ghz = 32.0 * ref_mhz / 1000.0;
  endfunction

  function automatic bit running();
    running = vco_en && div_rstb && stuck == 0;
  endfunction

  // Returns 1 when some band reaches f_ghz with vctrl inside 0.55 to 1.15 V. The curves are
  // straight between grid points, so the window ends and the grid points inside it suffice.
  function automatic bit window_reachable(input real f_ghz);
    integer b;
    integer k;
    real    f;
    real    low;
    real    high;
    begin
      window_reachable = 0;
      for (b = 0; b < 16; b = b + 1) begin
        low = curve(b[3:0], 0.55);
        high = low;
        f = curve(b[3:0], 1.15);
        if (f < low) low = f;
        if (f > high) high = f;
        for (k = 0; k < points; k = k + 1)
          if (grid[k] > 0.55 && grid[k] < 1.15) begin
            f = curve(b[3:0], grid[k]);
            if (f < low) low = f;
            if (f > high) high = f;
          end
        if (low <= f_ghz && f_ghz <= high) window_reachable = 1;
      end
    end
  endfunction

  // Returns 1 when no band reaches f_ghz anywhere on the grid.
  function automatic bit outside_every_band(input real f_ghz);
    integer b;
    integer k;
    begin
      outside_every_band = 1;
      for (b = 0; b < 16; b = b + 1)
        for (k = 0; k + 1 < points; k = k + 1)
          if ((curve(b[3:0], grid[k]) - f_ghz) * (curve(b[3:0], grid[k + 1]) - f_ghz) <= 0.0) outside_every_band = 0;
    end
  endfunction

  // A converter below edge_code swallows its input pulses, so its phase stays low.
  function automatic real duty(input integer phase, input integer code);
    duty = code < edge_code ? 0.0 : duty_raw[phase] + DUTY_STEP_PCT * code;
  endfunction

  function automatic integer expected_trim(input integer phase);
    integer code;
    integer bit_index;
    integer trial;
    begin
      code = 0;
      for (bit_index = 5; bit_index >= 0; bit_index = bit_index - 1) begin
        trial = code | (1 << bit_index);
        if (!(duty(phase, trial) + duty_offset[phase] > 50.0)) code = trial;
      end
      expected_trim = code;
    end
  endfunction

  task automatic defaults();
    integer phase;
    begin
      slow_factor = 1.0;
      hold_offset = 0.0;
      stuck = 0;
      q_ahead = 0;
      quenches_to_fix = 0;
      flip_on_lock = 0;
      duty_raw[0] = 45.2;
      duty_raw[1] = 46.1;
      duty_raw[2] = 44.6;
      duty_raw[3] = 45.7;
      duty_offset[0] = 0.30;
      duty_offset[1] = -0.25;
      duty_offset[2] = 0.05;
      duty_offset[3] = -0.10;
      edge_code = 0;
      reset_code = 63;
      flop_q = 1'b1;
      vctrl = 0.0;
      locked = 0;
      locked_band = 4'd0;
      quenches = 0;
      started = 0;
      for (phase = 0; phase < 4; phase = phase + 1) duty_average[phase] = 50.0;
    end
  endtask

  task automatic load_table(input string path);
    integer file;
    integer bands;
    integer read;
    integer b;
    integer k;
    real    value;
    begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "plant: can't open %s", path);
      read = $fscanf(file, "%d %d", bands, points);
      if (read != 2 || bands != 16 || points < 2 || points > 32) $fatal(1, "plant: bad header in %s", path);
      for (k = 0; k < points; k = k + 1) begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "plant: short grid in %s", path);
        grid[k] = value;
      end
      for (b = 0; b < 16; b = b + 1)
        for (k = 0; k < points; k = k + 1) begin
          if ($fscanf(file, "%f", value) != 1) $fatal(1, "plant: short table in %s", path);
          table_ghz[b * 32 + k] = value;
        end
      $fclose(file);
    end
  endtask

  // LOOP AND HOLD
  // vctrl moves at each reference cycle. Under hold it settles to 0.85 V. With the pump on it
  // moves toward the lock point at a rate set by the frequency error, so a band whose tuning
  // curve turns back walks away from an unstable crossing as a real loop would.
  real period_ns;
  real error_ghz;

  always @(negedge ref_clk) begin
    period_ns = 1000.0 / ref_mhz;
    if (locked && (hold || !pump_en || !running() || band != locked_band)) locked = 0;

    if (hold) begin
      vctrl = vctrl + (0.85 - vctrl) * (1.0 - $exp(-period_ns / HOLD_TAU_NS));
    end else if (pump_en && running() && !locked) begin
      error_ghz = target_ghz() - frequency(band, vctrl);
      vctrl = vctrl + period_ns / LOOP_TAU_NS * error_ghz / KVCO_NOMINAL;
      if (vctrl < V_LOW) vctrl = V_LOW;
      if (vctrl > V_HIGH) vctrl = V_HIGH;
      error_ghz = target_ghz() - frequency(band, vctrl);
      if (error_ghz < 0) error_ghz = -error_ghz;
      if (error_ghz < LOCK_RELATIVE * target_ghz()) begin
        locked = 1;
        locked_band = band;
      end
    end
  end

  // FEEDBACK CLOCK
  real half_ns;

  initial fb_clk = 1'b0;

  always begin
    if (stuck == 2) begin
      fb_clk = 1'b1;
      @(posedge ref_clk);
    end else if (!running()) begin
      if (!div_rstb) fb_clk = 1'b0;
      @(posedge ref_clk);
    end else begin
      if (locked) half_ns = 500.0 / ref_mhz / slow_factor;
      else        half_ns = 16.0 / frequency(band, vctrl);
      #(half_ns) fb_clk = ~fb_clk;
    end
  end

  // I/Q ORDER
  // The first rise of vco_en is the start-up, every later one ends a quench.
  always @(posedge vco_en)
    if (!started) begin
      started = 1;
    end else begin
      quenches = quenches + 1;
      if (quenches == quenches_to_fix) q_ahead = 0;
    end

  always @(posedge lock)
    if (flip_on_lock) begin
      flip_on_lock = 0;
      q_ahead = 1;
      quenches = 0;
      quenches_to_fix = 1;
    end

  // iq_flop is clocked by clk0 and samples clk90 and clk270. While one of them has no edges, or
  // clk0 is low too briefly for the flop to reset, the flop keeps the value it last took, and a
  // case sets its power-up value in flop_q.
  function automatic bit reads(input integer lowest, input integer highest, input logic [5:0] code0,
                               input logic [5:0] code90, input logic [5:0] code270);
    reads = (lowest == 0 || (code0 >= lowest && code90 >= lowest && code270 >= lowest))
            && code0 <= highest;
  endfunction

  // Both lines call reads() rather than reading a net, because a case sets the codes and flop_q
  // on a clock edge, when a net would still hold the old value.
  always @(ref_clk) if (reads(edge_code, reset_code, trim0, trim90, trim270)) flop_q = !q_ahead;

  assign iq_q = reads(edge_code, reset_code, trim0, trim90, trim270) ? !q_ahead : flop_q;

  // MONITOR COMPARATORS
  initial begin
    mon_lo = 1'b0;
    mon_hi = 1'b0;
  end

  always @(posedge mon_clk) begin
    #0.3;
    mon_lo = vctrl > 0.55;
    mon_hi = vctrl > 1.15;
  end

  // DUTY DETECTORS
  integer phase;
  real    duty_now;
  logic [5:0] code;

  real duty_alpha;

  always @(ref_clk) begin
    duty_alpha = 1.0 - $exp(-500.0 / ref_mhz / DUTY_TAU_NS);
    for (phase = 0; phase < 4; phase = phase + 1) begin
      case (phase)
        0:       code = trim0;
        1:       code = trim90;
        2:       code = trim180;
        default: code = trim270;
      endcase
      duty_now = duty(phase, code);
      duty_average[phase] = duty_average[phase] + (duty_now - duty_average[phase]) * duty_alpha;
    end
  end

  initial duty_q = 4'b0000;

  always @(posedge duty_clk) begin
    #0.3;
    duty_q[0] = duty_average[0] + duty_offset[0] > 50.0;
    duty_q[1] = duty_average[1] + duty_offset[1] > 50.0;
    duty_q[2] = duty_average[2] + duty_offset[2] > 50.0;
    duty_q[3] = duty_average[3] + duty_offset[3] > 50.0;
  end

endmodule
