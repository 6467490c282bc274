`timescale 1ns / 1fs

module tb_logic;

  localparam int  NORMAL_LIMIT = 7000;    // longest calibration through every retry
  localparam int  FAIL_BOUND = 4500;      // cal_fail with no band to lock in
  localparam int  LOSS_BOUND = 1300;      // loss of lock flagged within this many cycles of a 0.3 % slip
  localparam real COLD_START_NS = 40000.0;
  localparam int  QUENCH_CYCLES = 8;
  localparam int  MON_CYCLES = 3;        // mon_clk high for one check

  // CLOCK, DUT AND PLANT
  logic       ref_clk;
  logic       rst_n;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       wen;
  logic [7:0] rdata;
  logic       fb_clk;
  logic       iq_q;
  logic       mon_lo;
  logic       mon_hi;
  logic [3:0] duty_q;
  logic [3:0] band;
  logic [1:0] cpsel;
  logic       vco_en;
  logic       div_rstb;
  logic       hold;
  logic       holdb;
  logic       pump_en;
  logic       mon_clk;
  logic       duty_clk;
  logic [5:0] trim0;
  logic [5:0] trim90;
  logic [5:0] trim180;
  logic [5:0] trim270;
  logic       lock;
  logic       cal_done;
  logic       cal_fail;
  logic       busy;
  logic       iq_lead;

  initial ref_clk = 1'b0;
  always #(500.0 / tb_plant.ref_mhz) ref_clk = ~ref_clk;

  donq_ctrl dut (.*);

  plant tb_plant (
    .ref_clk  (ref_clk),
    .band     (band),
    .vco_en   (vco_en),
    .div_rstb (div_rstb),
    .hold     (hold),
    .pump_en  (pump_en),
    .mon_clk  (mon_clk),
    .duty_clk (duty_clk),
    .trim0    (trim0),
    .trim90   (trim90),
    .trim180  (trim180),
    .trim270  (trim270),
    .lock     (lock),
    .fb_clk   (fb_clk),
    .iq_q     (iq_q),
    .mon_lo   (mon_lo),
    .mon_hi   (mon_hi),
    .duty_q   (duty_q)
  );

  // BOOKKEEPING
  integer failures = 0;
  integer checks = 0;
  string  case_name = "start";
  integer cycle = 0;
  integer fb_edges = 0;
  integer history [0:255];
  bit     in_case = 0;

  bit     seen_pump_hold;
  bit     seen_holdb;
  bit     seen_mon;
  bit     seen_unknown;
  bit     seen_early_lock;
  bit     seen_quench_length;
  bit     seen_mon_length;
  bit     seen_duty_clk;
  integer lock_rises;
  integer hold_rises_after_lock;
  integer quench_pulses;
  integer band_steps;
  logic [3:0] band_before;
  integer pump_cycles;
  integer mon_run;
  integer low_run;
  real    release_ns;
  integer release_cycle;
  real    cold_start_max_ns = 0.0;
  integer loss_cycles_max = 0;
  integer slip_after_lock;        // cycles after each lock rise at which fb_clk slows, 0 off

  task automatic check(input bit condition, input string what);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL %s: %s (cycle %0d)", case_name, what, cycle - release_cycle);
    end
  endtask

  always @(posedge fb_clk) fb_edges = fb_edges + 1;

  // vctrl as the monitor saw it, before the plant moves it in the second half of the cycle
  real vctrl_at_edge;

  always @(posedge ref_clk) begin
    vctrl_at_edge = tb_plant.vctrl;
    history[cycle % 256] = fb_edges;
    cycle = cycle + 1;
  end

  // CHECKS ON EVERY CYCLE
  always @(negedge ref_clk) if (in_case) begin
    if (hold === 1'b1 && pump_en !== 1'b0 && !seen_pump_hold) begin
      seen_pump_hold = 1;
      check(0, "pump_en high under hold");
    end
    if (holdb !== ~hold && !seen_holdb) begin
      seen_holdb = 1;
      check(0, "holdb is not the inverse of hold");
    end

    pump_cycles = pump_en === 1'b1 ? pump_cycles + 1 : 0;
    if (mon_clk === 1'b0 && mon_run > 0 && mon_run != MON_CYCLES && !seen_mon_length) begin
      seen_mon_length = 1;
      check(0, $sformatf("mon_clk high for %0d cycles in a check", mon_run));
    end
    mon_run = mon_clk === 1'b1 ? mon_run + 1 : 0;
    if (mon_clk !== 1'b0 && !seen_mon) begin
      if (rst_n !== 1'b1 || busy !== 1'b1 || hold !== 1'b0 || lock !== 1'b0 || cal_done !== 1'b0
          || pump_cycles < 200 || mon_run > MON_CYCLES) begin
        seen_mon = 1;
        check(0, "mon_clk high outside the vctrl check");
      end
    end
    if (duty_clk !== 1'b0 && !seen_duty_clk && (busy !== 1'b1 || lock !== 1'b1)) begin
      seen_duty_clk = 1;
      check(0, "duty_clk high outside the trim");
    end

    if (rst_n === 1'b1 && !seen_unknown
        && ^{rdata, band, cpsel, vco_en, div_rstb, hold, holdb, pump_en, mon_clk, duty_clk,
             trim0, trim90, trim180, trim270, lock, cal_done, cal_fail, busy, iq_lead} === 1'bx) begin
      seen_unknown = 1;
      check(0, "an output is unknown");
    end

    if (vco_en === 1'b0 && busy === 1'b1) low_run = low_run + 1;
    else if (vco_en === 1'b1 && low_run > 0) begin
      quench_pulses = quench_pulses + 1;
      if (low_run != QUENCH_CYCLES && !seen_quench_length) begin
        seen_quench_length = 1;
        check(0, $sformatf("vco_en low for %0d cycles in a quench", low_run));
      end
      low_run = 0;
    end else low_run = 0;
  end

  // The band of the last search window is the last band held for 256 cycles under hold.
  logic [3:0] held_band;
  integer     held_cycles = 0;
  logic [3:0] window_band;

  always @(negedge ref_clk) if (in_case && hold === 1'b1 && busy === 1'b1) begin
    if (band === held_band) held_cycles = held_cycles + 1;
    else begin
      held_band = band;
      held_cycles = 1;
    end
    if (held_cycles == 256) window_band = band;
  end

  // The feedback count over the 256 cycles before lock rises must agree with the reference's.
  integer window_edges;

  always @(posedge lock) if (in_case) begin
    lock_rises = lock_rises + 1;
    window_edges = fb_edges - history[cycle % 256];
    if ((window_edges < 254 || window_edges > 258) && !seen_early_lock) begin
      seen_early_lock = 1;
      check(0, $sformatf("lock rose with %0d fb_clk edges in the last 256 cycles", window_edges));
    end
  end

  // A band step under the closed loop must go toward the centre of the window, and a restart after
  // lock is hold rising while the part stays busy.
  logic hold_before;

  always @(negedge ref_clk) begin
    if (in_case && hold === 1'b0 && busy === 1'b1 && band !== band_before) begin
      band_steps = band_steps + 1;
      check((vctrl_at_edge > 1.15 && band == band_before - 4'd1) || (vctrl_at_edge <= 0.55 && band == band_before + 4'd1),
            $sformatf("band stepped from %0d to %0d with vctrl at %.3f V", band_before, band, vctrl_at_edge));
    end
    band_before = band;
    if (in_case && lock_rises > 0 && hold === 1'b1 && hold_before === 1'b0 && busy === 1'b1)
      hold_rises_after_lock = hold_rises_after_lock + 1;
    hold_before = hold;
  end

  // Slows fb_clk by 0.3 % a fixed time after each lock, and restores it when hold returns.
  always @(posedge lock) if (in_case && slip_after_lock > 0) begin
    repeat (slip_after_lock) @(posedge ref_clk);
    if (lock) tb_plant.slow_factor = 0.997;
  end

  always @(posedge hold) if (slip_after_lock > 0) tb_plant.slow_factor = 1.0;

  // BUS
  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    addr = address;
    wdata = data;
    wen = 1'b1;
    @(negedge ref_clk);
    wen = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    addr = address;
    @(negedge ref_clk);
    data = rdata;
  endtask

  // CASES
  task automatic begin_case(input string name, input real mhz);
    in_case = 0;
    case_name = name;
    seen_pump_hold = 0;
    seen_holdb = 0;
    seen_mon = 0;
    seen_unknown = 0;
    seen_early_lock = 0;
    seen_quench_length = 0;
    seen_mon_length = 0;
    seen_duty_clk = 0;
    lock_rises = 0;
    hold_rises_after_lock = 0;
    quench_pulses = 0;
    band_steps = 0;
    pump_cycles = 0;
    mon_run = 0;
    low_run = 0;
    slip_after_lock = 0;
    rst_n = 1'b0;
    in_case = 1;
    addr = 4'd0;
    wdata = 8'd0;
    wen = 1'b0;
    tb_plant.defaults();
    tb_plant.ref_mhz = mhz;
    repeat (4) @(posedge ref_clk);
    check(mon_clk === 1'b0, "mon_clk high in reset");
    check(pump_en === 1'b0 && hold === 1'b1, "pump on or hold off in reset");
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_ns = $realtime;
    release_cycle = cycle;
    repeat (3) @(negedge ref_clk);
  endtask

  // Writes CTRL with start and waits for the sequencer to take it.
  task automatic restart(input logic [7:0] control);
    integer waited;
    begin
      write_reg(4'd0, control | 8'h02);
      waited = 0;
      while ((busy !== 1'b1 || cal_done !== 1'b0 || cal_fail !== 1'b0) && waited < 8) begin
        @(negedge ref_clk);
        waited = waited + 1;
      end
      check(busy === 1'b1, "start not taken");
    end
  endtask

  // Waits for cal_fail alone, through any number of locks.
  task automatic wait_fail(input integer limit, output integer taken);
    taken = 0;
    while (cal_fail !== 1'b1 && taken < limit) begin
      @(posedge ref_clk);
      taken = taken + 1;
    end
    #1;
  endtask

  // Waits for cal_done or cal_fail; returns the cycles taken, or limit when neither came.
  task automatic wait_result(input integer limit, output integer taken);
    taken = 0;
    while (cal_done !== 1'b1 && cal_fail !== 1'b1 && taken < limit) begin
      @(posedge ref_clk);
      taken = taken + 1;
    end
    #1;
  endtask

  task automatic check_locked(input integer taken, input bit trimmed, input bit timed);
    real cold_ns;
    begin
      cold_ns = $realtime - release_ns;
      check(cal_done === 1'b1 && cal_fail === 1'b0, $sformatf("no cal_done (cal_fail %b after %0d cycles)", cal_fail, taken));
      if (cal_done === 1'b1) begin
        check(lock === 1'b1, "cal_done without lock");
        check(tb_plant.locked, "cal_done with the plant not locked");
        check(tb_plant.vctrl >= 0.55 && tb_plant.vctrl <= 1.15,
              $sformatf("locked with vctrl at %.3f V", tb_plant.vctrl));
        if (timed) begin
          check(cold_ns <= COLD_START_NS, $sformatf("cold start took %.2f us", cold_ns / 1000.0));
          if (cold_ns > cold_start_max_ns) cold_start_max_ns = cold_ns;
        end
        check(busy === 1'b0 && hold === 1'b0 && pump_en === 1'b1, "loop not closed at cal_done");
        if (trimmed)
          check(trim0 == tb_plant.expected_trim(0) && trim90 == tb_plant.expected_trim(1)
                && trim180 == tb_plant.expected_trim(2) && trim270 == tb_plant.expected_trim(3),
                $sformatf("trims %0d %0d %0d %0d against %0d %0d %0d %0d", trim0, trim90, trim180, trim270,
                          tb_plant.expected_trim(0), tb_plant.expected_trim(1), tb_plant.expected_trim(2),
                          tb_plant.expected_trim(3)));
      end
    end
  endtask

  task automatic check_failed(input integer taken, input integer bound);
    $display("result %s: %s after %0d cycles", case_name, cal_fail ? "cal_fail" : "no cal_fail", taken);
    check(cal_fail === 1'b1 && cal_done === 1'b0, $sformatf("no cal_fail within %0d cycles", taken));
    check(taken <= bound, $sformatf("cal_fail took %0d cycles", taken));
    check(lock_rises == 0, "lock rose in a calibration that can't succeed");
    repeat (4) @(posedge ref_clk);
    #1;
    check(busy === 1'b0 && hold === 1'b1 && pump_en === 1'b0 && lock === 1'b0, "failed state not held");
  endtask

  task automatic calibrate(input string name, input real mhz);
    integer taken;
    bit     expect_lock;
    begin
      begin_case(name, mhz);
      expect_lock = tb_plant.window_reachable(32.0 * mhz / 1000.0);
      wait_result(NORMAL_LIMIT, taken);
      $display("result %s: %s after %0d cycles (%.2f us), band %0d, vctrl %.3f V, %0d band steps, window %s",
               name, cal_done ? "locked" : cal_fail ? "cal_fail" : "nothing", taken, ($realtime - release_ns) / 1000.0,
               band, tb_plant.vctrl, band_steps, expect_lock ? "reachable" : "not reachable");
      if (expect_lock) check_locked(taken, 1, 1);
      else check_failed(taken, FAIL_BOUND);
    end
  endtask

  // SWEEP AND BAND BOUNDARIES
  task automatic sweep(input string label);
    integer point;
    real    mhz;
    integer middle;
    integer b;
    real    f_mid;
    real    best;
    begin
      for (point = 0; point < 40; point = point + 1) begin
        mhz = 95.3 + point * (100.0 - 95.3) / 39.0;
        calibrate($sformatf("%s sweep %.3f MHz", label, mhz), mhz);
      end

      // Targets at a band's 0.85 V frequency, halfway to the next band, and at the window edges.
      best = 1e9;
      middle = 0;
      for (b = 0; b < 15; b = b + 1) begin
        f_mid = tb_plant.frequency(b[3:0], 0.85);
        if ((f_mid - 3.125) * (f_mid - 3.125) < best) begin
          best = (f_mid - 3.125) * (f_mid - 3.125);
          middle = b;
        end
      end
      boundary(label, "at 0.85 V", tb_plant.frequency(middle[3:0], 0.85));
      boundary(label, "between bands", (tb_plant.frequency(middle[3:0], 0.85) + tb_plant.frequency(middle[3:0] + 4'd1, 0.85)) / 2);
      boundary(label, "at 1.15 V", tb_plant.frequency(middle[3:0], 1.15));
      boundary(label, "at 0.55 V", tb_plant.frequency(middle[3:0], 0.55));
    end
  endtask

  task automatic boundary(input string label, input string where, input real f_ghz);
    real mhz;
    begin
      mhz = f_ghz * 1000.0 / 32.0;
      calibrate($sformatf("%s boundary %s, %.4f MHz", label, where, mhz), mhz);
    end
  endtask

  // FUNCTIONAL CASES
  task automatic cannot_succeed();
    integer taken;
    begin
      begin_case("reference above every band, 110 MHz", 110.0);
      check(tb_plant.outside_every_band(3.52), "the table reaches 3.52 GHz");
      wait_result(NORMAL_LIMIT, taken);
      check_failed(taken, FAIL_BOUND);

      begin_case("reference below every band, 85 MHz", 85.0);
      check(tb_plant.outside_every_band(2.72), "the table reaches 2.72 GHz");
      wait_result(NORMAL_LIMIT, taken);
      check_failed(taken, FAIL_BOUND);
    end
  endtask

  task automatic feedback_stops();
    integer taken;
    integer settle;
    logic [7:0] value;
    begin
      begin_case("fb_clk stuck low", 97.5);
      tb_plant.stuck = 1;
      wait_result(NORMAL_LIMIT, taken);
      check_failed(taken, FAIL_BOUND);

      begin_case("fb_clk stuck high", 97.5);
      tb_plant.stuck = 2;
      wait_result(NORMAL_LIMIT, taken);
      check_failed(taken, FAIL_BOUND);

      // Stops in the middle of the second search window, then runs again for a new start.
      begin_case("fb_clk stops in a search window", 97.5);
      settle = 0;
      while (!(dut.u_band_search.state == 2'd2 && dut.u_band_search.step == 3'd1 && dut.u_band_search.timer == 9'd128)
             && settle < NORMAL_LIMIT) begin
        @(negedge ref_clk);
        settle = settle + 1;
      end
      check(settle < NORMAL_LIMIT, "second search window not reached");
      tb_plant.stuck = 1;
      wait_result(NORMAL_LIMIT, taken);
      check_failed(taken, FAIL_BOUND);
      tb_plant.stuck = 0;
      restart(8'h13);
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);

      // Stops in the middle of the lock window.
      begin_case("fb_clk stops in the lock window", 97.5);
      settle = 0;
      while (!(dut.u_lock_detect.state == 2'd1 && dut.u_lock_detect.timer == 9'd128) && settle < NORMAL_LIMIT) begin
        @(negedge ref_clk);
        settle = settle + 1;
      end
      check(settle < NORMAL_LIMIT, "lock window not reached");
      tb_plant.stuck = 1;
      wait_result(NORMAL_LIMIT, taken);
      check(cal_fail === 1'b1 && lock_rises == 0, "no cal_fail after fb_clk stopped in the lock window");

      // Stops after lock: loss of lock within a few cycles, and restarts end in cal_fail.
      begin_case("fb_clk stops after lock", 97.5);
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);
      tb_plant.stuck = 1;
      repeat (16) @(posedge ref_clk);
      read_reg(4'd6, value);
      check(value[1] === 1'b1 && lock === 1'b0, "no loss of lock 16 cycles after fb_clk stopped");
      wait_fail(NORMAL_LIMIT, taken);
      check(cal_fail === 1'b1, "no cal_fail after fb_clk stopped in lock");
    end
  endtask

  task automatic slip_cases();
    integer taken;
    integer waited;
    logic [7:0] value;
    real    slip_references [3] = '{95.3, 97.5, 100.0};
    begin
      // Three references leave fb_clk at three phases against ref_clk when the slip starts.
      foreach (slip_references[index]) begin
        begin_case($sformatf("fb_clk 0.3 %% slow after lock, %.1f MHz", slip_references[index]), slip_references[index]);
        wait_result(NORMAL_LIMIT, taken);
        check_locked(taken, 1, 0);
        repeat (100) @(posedge ref_clk);
        tb_plant.slow_factor = 0.997;
        waited = 0;
        while (lock === 1'b1 && waited < 4000) begin
          @(posedge ref_clk);
          waited = waited + 1;
        end
        check(waited <= LOSS_BOUND, $sformatf("loss of lock flagged after %0d cycles", waited));
        $display("result %s: loss of lock flagged %0d cycles after the slip began", case_name, waited);
        if (waited > loss_cycles_max) loss_cycles_max = waited;
        read_reg(4'd6, value);
        check(value[1] === 1'b1, "STATUS shows no loss of lock");
        waited = 0;
        while (hold !== 1'b1 && waited < 100) begin
          @(posedge ref_clk);
          waited = waited + 1;
        end
        check(hold === 1'b1, "search not restarted after loss of lock");
        tb_plant.slow_factor = 1.0;
        wait_result(NORMAL_LIMIT, taken);
        check_locked(taken, 1, 0);
        read_reg(4'd6, value);
        check(value[1] === 1'b1, "loss of lock not sticky");
        write_reg(4'd6, 8'h02);
        read_reg(4'd6, value);
        check(value[1] === 1'b0 && value[0] === 1'b1, "loss of lock not cleared by writing one");
      end

      begin_case("fb_clk 0.3 % slow after lock, no restart", 97.5);
      write_reg(4'd0, 8'h01);
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);
      repeat (100) @(posedge ref_clk);
      tb_plant.slow_factor = 0.997;
      waited = 0;
      while (lock === 1'b1 && waited < 4000) begin
        @(posedge ref_clk);
        waited = waited + 1;
      end
      check(waited <= LOSS_BOUND, $sformatf("loss of lock flagged after %0d cycles", waited));
      read_reg(4'd6, value);
      check(value[1] === 1'b1, "STATUS shows no loss of lock");
      waited = 0;
      while (hold === 1'b0 && cal_done === 1'b1 && waited < 2000) begin
        @(posedge ref_clk);
        waited = waited + 1;
      end
      check(waited == 2000, "calibration restarted with restart on loss off");
      $display("result %s: %0d locks declared, lock now %b", case_name, lock_rises, lock);

      begin_case("repeated loss of lock", 97.5);
      slip_after_lock = 200;
      wait_fail(4 * NORMAL_LIMIT, taken);
      check(cal_fail === 1'b1, "repeated loss of lock did not end in cal_fail");
      check(hold_rises_after_lock == 2 && lock_rises == 3,
            $sformatf("%0d restarts after %0d locks, two restarts and three locks expected", hold_rises_after_lock, lock_rises));

      begin_case("1 MHz slip, never locked", 97.5);
      tb_plant.slow_factor = 96.5 / 97.5;
      wait_result(NORMAL_LIMIT, taken);
      check_failed(taken, FAIL_BOUND);
    end
  endtask

  task automatic iq_cases();
    integer taken;
    begin
      begin_case("Q ahead at start-up", 97.5);
      tb_plant.q_ahead = 1;
      tb_plant.quenches_to_fix = 1;
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);
      check(quench_pulses == 1, $sformatf("%0d quenches, one expected", quench_pulses));

      begin_case("Q ahead after lock", 97.5);
      tb_plant.flip_on_lock = 1;
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);
      check(quench_pulses == 1 && lock_rises == 2, $sformatf("%0d quenches and %0d locks", quench_pulses, lock_rises));

      begin_case("Q ahead until the second quench", 97.5);
      tb_plant.q_ahead = 1;
      tb_plant.quenches_to_fix = 2;
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);
      check(quench_pulses == 2, $sformatf("%0d quenches, two expected", quench_pulses));

      begin_case("Q ahead for good", 97.5);
      tb_plant.q_ahead = 1;
      tb_plant.quenches_to_fix = -1;
      wait_result(NORMAL_LIMIT, taken);
      check_failed(taken, FAIL_BOUND);
      check(quench_pulses == 2, $sformatf("%0d quenches, two expected", quench_pulses));
      check(iq_lead === 1'b0, "iq_lead reads 1 with Q ahead");

      // A plant whose converters give edges only from code 44, whose iq_flop resets between
      // decisions only up to code 52, and whose trim ends at 63 with the duty still under 50 %, as
      // the converters with standard input NMOS and the flop without xeq did at ss, 1.71 V and
      // -40 C (doc/notes/iq-check-trim-code.md). The flop powers up reading Q ahead. The logic must
      // hold a code inside that window through every check of a first calibration.
      begin_case("ss at -40 C: edges from code 44, flop reset up to code 52, flop powers up reading Q ahead", 97.5);
      tb_plant.edge_code = 44;
      tb_plant.reset_code = 52;
      tb_plant.flop_q = 1'b0;
      tb_plant.duty_raw[0] = 38.6;
      tb_plant.duty_raw[1] = 39.3;
      tb_plant.duty_raw[2] = 38.8;
      tb_plant.duty_raw[3] = 39.1;
      wait_result(NORMAL_LIMIT, taken);
      $display("result %s: %s after %0d cycles (%.2f us), %0d quenches, trims %0d %0d %0d %0d", case_name,
               cal_done ? "locked" : cal_fail ? "cal_fail" : "nothing", taken, ($realtime - release_ns) / 1000.0,
               quench_pulses, trim0, trim90, trim180, trim270);
      check_locked(taken, 1, 1);
      check(quench_pulses == 0, $sformatf("%0d quenches, none expected", quench_pulses));
      check(tb_plant.expected_trim(0) == 63 && tb_plant.expected_trim(1) == 63 && tb_plant.expected_trim(2) == 63
            && tb_plant.expected_trim(3) == 63, "the plant does not expect code 63 on every phase");
    end
  endtask

  // The search is misled by an error of the frequency under hold, so the loop settles outside the
  // window and vctrl_check must step toward the centre. A reference model of the stepping rule
  // gives the expected steps and outcome from the band the search left.
  task automatic step_cases();
    integer     taken;
    integer     k;
    integer     nearest;
    integer     b;
    integer     steps;
    integer     expected_steps;
    integer     one_step;
    integer     two_steps;
    integer     step_fails;
    integer     went_up;
    integer     went_down;
    integer     waited;
    bit         expected_lock;
    bit         near_threshold;
    real        target;
    real        best;
    real        v;
    logic [3:0] searched;
    begin
      one_step = 0;
      two_steps = 0;
      step_fails = 0;
      went_up = 0;
      went_down = 0;
      tb_plant.defaults();
      target = 32.0 * 97.5 / 1000.0;
      best = 1e9;
      nearest = 0;
      for (b = 0; b < 16; b = b + 1)
        if ((tb_plant.curve(b[3:0], 0.85) - target) ** 2 < best) begin
          best = (tb_plant.curve(b[3:0], 0.85) - target) ** 2;
          nearest = b;
        end

      for (k = -4; k <= 4; k = k + 1) if (k != 0 && nearest + k >= 0 && nearest + k <= 15) begin
        begin_case($sformatf("search misled by %0d bands", k), 97.5);
        tb_plant.hold_offset = target / tb_plant.curve(4'(nearest + k), 0.85) - 1.0;
        waited = 0;
        while (!(busy === 1'b1 && hold === 1'b0) && waited < NORMAL_LIMIT) begin
          @(negedge ref_clk);
          waited = waited + 1;
        end
        searched = band;

        // REFERENCE STEPPING
        b = searched;
        steps = 0;
        expected_lock = 0;
        near_threshold = 0;
        forever begin
          v = tb_plant.lock_point(b[3:0], target);
          if ((v - 0.55) ** 2 < 4e-6 || (v - 1.15) ** 2 < 4e-6) near_threshold = 1;
          if (v > 0.55 && v <= 1.15) begin
            expected_lock = 1;
            break;
          end
          if (steps == 2 || (v > 1.15 && b == 0) || (v <= 0.55 && b == 15)) break;
          b = v > 1.15 ? b - 1 : b + 1;
          steps = steps + 1;
        end
        expected_steps = steps;

        wait_result(NORMAL_LIMIT, taken);
        $display("result %s: %s, searched band %0d, %0d band steps, %0d expected, final band %0d",
                 case_name, cal_done ? "locked" : "cal_fail", searched, band_steps, expected_steps, band);
        if (!near_threshold) begin
          check(band_steps == expected_steps, $sformatf("%0d band steps, %0d expected", band_steps, expected_steps));
          if (expected_lock) check_locked(taken, 1, 0);
          else check_failed(taken, NORMAL_LIMIT);
        end
        if (band_steps > 0 && searched > band) went_down = went_down + 1;
        if (band_steps > 0 && searched < band) went_up = went_up + 1;
        if (cal_done && band_steps == 1) one_step = one_step + 1;
        if (cal_done && band_steps == 2) two_steps = two_steps + 1;
        if (cal_fail && band_steps == 2) step_fails = step_fails + 1;
      end

      case_name = "band steps";
      check(one_step > 0 && two_steps > 0 && step_fails > 0 && went_up > 0 && went_down > 0,
            $sformatf("not every stepping path was reached (%0d one-step, %0d two-step, %0d failed, %0d up, %0d down)",
                      one_step, two_steps, step_fails, went_up, went_down));
    end
  endtask

  task automatic duty_cases();
    integer taken;
    begin
      begin_case("duty trims at both ends of the code", 97.5);
      tb_plant.duty_raw[0] = 40.0;
      tb_plant.duty_raw[1] = 50.6;
      tb_plant.duty_raw[2] = 47.5;
      tb_plant.duty_raw[3] = 49.9;
      tb_plant.duty_offset[0] = 0.0;
      tb_plant.duty_offset[1] = 0.0;
      tb_plant.duty_offset[2] = 0.0;
      tb_plant.duty_offset[3] = 0.0;
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);
      check(trim0 == 6'd63 && trim90 == 6'd0 && trim180 == 6'd15 && trim270 == 6'd0,
            $sformatf("trims %0d %0d %0d %0d against 63 0 15 0", trim0, trim90, trim180, trim270));
    end
  endtask

  task automatic register_cases();
    integer     taken;
    integer     quarter;
    logic [7:0] value;
    logic [3:0] found_band;
    real        expected_count;
    integer     settle;
    begin
      begin_case("registers after reset", 97.5);
      read_reg(4'd0, value);
      check(value == 8'h11, $sformatf("CTRL reads %h after reset, 11 expected", value));
      read_reg(4'd7, value);
      check(value == dut.u_regs.PUMP_DEFAULT, $sformatf("PUMP reads %h after reset", value));
      read_reg(4'd8, value);
      check(value == 8'h00, $sformatf("COUNT reads %h before a window", value));
      read_reg(4'd6, value);
      check(value == 8'h30, $sformatf("STATUS reads %h during calibration, 30 expected", value));
      for (quarter = 2; quarter < 6; quarter = quarter + 1) begin
        read_reg(quarter[3:0], value);
        check(value == 8'd48, $sformatf("TRIM%0d reads %0d before the trim, 48 expected", quarter - 2, value));
      end
      for (quarter = 9; quarter < 16; quarter = quarter + 1) begin
        read_reg(quarter[3:0], value);
        check(value == 8'h00, $sformatf("unused address %0d reads %h", quarter, value));
      end
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);
      read_reg(4'd6, value);
      check(value == 8'h15, $sformatf("STATUS reads %h in lock, 15 expected", value));
      read_reg(4'd1, value);
      check(value == {4'd0, band}, "BAND does not read the band in use");
      found_band = band;
      read_reg(4'd2, value);
      check(value == {2'd0, trim0}, "TRIM0 does not read trim0");
      read_reg(4'd3, value);
      check(value == {2'd0, trim90}, "TRIM1 does not read trim90");
      read_reg(4'd4, value);
      check(value == {2'd0, trim180}, "TRIM2 does not read trim180");
      read_reg(4'd5, value);
      check(value == {2'd0, trim270}, "TRIM3 does not read trim270");

      // COUNT against the plant's own count for the band of the last search window, at 0.85 V
      read_reg(4'd8, value);
      expected_count = 256.0 * tb_plant.frequency(window_band, 0.85) / 32.0 * 1000.0 / tb_plant.ref_mhz - 256.0;
      check($itor($signed(value)) >= expected_count - 1.5 && $itor($signed(value)) <= expected_count + 1.5,
            $sformatf("COUNT reads %0d, %.2f expected", $signed(value), expected_count));

      write_reg(4'd6, 8'hff);
      read_reg(4'd6, value);
      check(value == 8'h15, $sformatf("STATUS reads %h after writing ff", value));

      // PUMP gives cpsel by quarter of the band code.
      write_reg(4'd7, 8'b11_10_01_00);
      write_reg(4'd0, 8'h15);
      for (quarter = 0; quarter < 4; quarter = quarter + 1) begin
        write_reg(4'd1, 8'(4 * quarter + 1));
        @(negedge ref_clk);
        check(band == 4'(4 * quarter + 1) && cpsel == 2'(quarter),
              $sformatf("band %0d gives cpsel %0d", band, cpsel));
      end

      // Manual band: the search is skipped.
      begin_case("manual band", 97.5);
      write_reg(4'd1, {4'd0, found_band});
      restart(8'h17);
      settle = 0;
      while (hold === 1'b1 && settle < 400) begin
        @(posedge ref_clk);
        settle = settle + 1;
      end
      check(settle < 200, $sformatf("hold released %0d cycles after start with manual band", settle));
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);
      check(band == found_band, "manual band not on the band output");

      // Manual trim: no duty_clk and the override on the outputs, which reads 48 until written.
      begin_case("manual trim", 97.5);
      write_reg(4'd0, 8'h19);
      for (quarter = 2; quarter < 6; quarter = quarter + 1) begin
        read_reg(quarter[3:0], value);
        check(value == 8'd48, $sformatf("TRIM%0d override reads %0d after reset, 48 expected", quarter - 2, value));
      end
      write_reg(4'd2, 8'd5);
      write_reg(4'd3, 8'd17);
      write_reg(4'd4, 8'd33);
      write_reg(4'd5, 8'd60);
      restart(8'h1b);
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 0, 0);
      check(trim0 == 6'd5 && trim90 == 6'd17 && trim180 == 6'd33 && trim270 == 6'd60, "manual trims not on the outputs");
      read_reg(4'd5, value);
      check(value == 8'd60, "TRIM3 does not read the override");

      // Disable, and a start in the middle of a search.
      begin_case("enable and start", 97.5);
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);
      write_reg(4'd0, 8'h10);
      repeat (2) @(negedge ref_clk);
      check(vco_en === 1'b0 && div_rstb === 1'b0 && hold === 1'b1 && pump_en === 1'b0
            && busy === 1'b0 && cal_done === 1'b0 && lock === 1'b0, "not off after enable was cleared");
      restart(8'h13);
      repeat (700) @(posedge ref_clk);
      restart(8'h13);
      wait_result(NORMAL_LIMIT, taken);
      check_locked(taken, 1, 0);
    end
  endtask

  // MAIN
  string table_path;
  string table_name;
  string mode;

  initial begin
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table");
    if (!$value$plusargs("name=%s", table_name)) table_name = table_path;
    if (!$value$plusargs("mode=%s", mode)) mode = "sweep";
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_logic.vcd");
      $dumpvars(0, tb_logic);
    end
    tb_plant.ref_mhz = 100.0;
    tb_plant.load_table(table_path);

    if (mode == "sweep") begin
      sweep(table_name);
    end else begin
      cannot_succeed();
      feedback_stops();
      slip_cases();
      iq_cases();
      step_cases();
      duty_cases();
      register_cases();
    end

    in_case = 0;
    $display("summary %s %s: checks %0d failures %0d cold_start_max_us %.3f loss_cycles_max %0d",
             table_name, mode, checks, failures, cold_start_max_ns / 1000.0, loss_cycles_max);
    $finish;
  end

endmodule
