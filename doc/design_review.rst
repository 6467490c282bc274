Design review
=============

The plan was read against the specification before any circuit existed, and again later by a
second reading of the plan. Each finding below is a failing case worked through the plan's own
numbers. The table keeps what was found, how bad it is, what changed, and which test or run now
covers it. A row still missed stands on the pending list with its best figure.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One cap_var_lvt per side swings most of its capacitance within about 0.5 V, so local
       Kvco varies 3 to 9 times across the control window. The first-cut loop (400 uA,
       10 kOhm, 40 pF, 1.5 pF) then gives 1.2 MHz and 2.3 dB at typical at 40 MHz/V.
       Kvco also grows as f cubed toward the high bands.
     - Blocks loop_bw and loop_peaking
     - Three varactor sections a side, MIM-coupled and biased 0.3 V apart from vb0 to vb2.
       Loop of 250 uA, 20 kOhm, 40 pF and 0.9 pF. A 2-bit pump setting chosen by band.
     - The vco bench prints each band's least and greatest local Kvco (runs/vco.*.txt, 61 to
       123 MHz/V over the three corners). The model bench judges bandwidth and peaking at
       every acceptable lock point (runs/model.*.txt).
   * - 2
     - The MSB-first search can end a whole step below the target band, and a short count
       window leaves 11 to 12 MHz of error. At slow about one reference in three never locks.
     - Blocks lock_time
     - Bands overlap by 45 % by design, 256-cycle windows, a fifth window on the neighbour,
       and a vctrl monitor at 0.55 and 1.15 V that steps one band toward the centre.
     - Overlap is printed by the vco bench (overlap_min_frac, and win_overlap_min_frac inside
       the window). The logic testbench sweeps 40 references against each corner's table,
       and the model bench runs three cold starts a corner (lock_time_us).
   * - 3
     - Two short frequency counts declare lock 40 MHz off, a stopped fb_clk hangs the search,
       and loss of lock restarts forever without cal_fail.
     - Blocks lock_time and cal_fail
     - Gray count of fb_clk through a synchroniser, lock within one count for 256 cycles,
       loss at three, a timeout on every wait and cal_fail after two restarts.
     - Logic testbench cases: fb_clk stuck, stopping mid-window, 0.3 % slow after lock and
       repeated loss (benches/logic, failures = 0). The model bench's lock_bit_early counts
       cold starts whose lock bit rises first (row lock_bit_first): 0 in all nine
       (runs/model.*.txt).
   * - 4
     - The transistor run starts at the model's vctrl, so a 2 MHz model offset acts as a
       frequency step and the step figures disagree by 45 %.
     - Blocks model_agree and lock_tr_sign
     - Reference placed on the fb_clk edges by a first pass, then two runs from the same state,
       one with the step, and figures from their difference. The vco bench takes 100 steps a
       cycle.
     - The vco bench runs at 100 steps a cycle or more. The loop bench prints tr_phase_shrink_pct
       and step_agree_err_pct from the two differenced runs (runs/loop.*.txt).
   * - 5
     - clk90 changes 78 ps before clk0 rises, which no master-slave flop resolves at slow, and
       weak directivity devices could let the part start Q ahead unseen.
     - Function with no row
     - iq_flop is a sense-amplifier flop, quadrature error is signed, the sequencer restarts
       the core when I does not lead, and the row iq_order was added.
     - The iq_flop bench reads both orders (runs/iq_flop.*). The iq bench starts the core ten
       ways at bands 0 and 15 with the sequencer's restart (runs/iq.*.txt), and the planted
       fault directivity must fail iq_order.
   * - 6
     - A binary SAR stops below the threshold with one whole step of residue, so 0.4 % steps
       and the detector offset add to 1.2 % and most seed runs fail.
     - Blocks duty_trimmed
     - 6-bit trim at 0.2 % steps, a StrongARM input pair of 6 um2 or more, a second-order
       average with ripple under 0.05 %.
     - The duty bench trims eight seeds a corner by duty_sar's own sequence: 49.64 to 50.64 %
       at tt, 49.35 to 50.47 % at slow and 49.71 to 50.62 % at fast (runs/duty.*.txt). The
       comparator pair is 18 um2 (offset sigma 1.60 mV at tt, row duty_comparator_offset).
       The trim step at slow is 0.40 %, twice the plan's, and duty_trimmed holds with it.
   * - 7
     - 10 % of a 150 ps reset plus 20 ps of path skew puts the static offset near 40 ps, above
       the 25 ps lock window, so a locked loop would read zero held cycles.
     - Blocks lock_settle at slow
     - Replica-biased pump matched within 3 %, 100 ps reset, up and down paths matched within
       3 ps. Offset budget 12 ps.
     - The cp and pfd benches print the match and the path skew, and the pfd bench the static
       offset with the pump at 0.55, 0.85 and 1.15 V (runs/pfd.tt.md). tloop prints the held
       error. The spur bench prints static_offset_ps at every corner: 2.4, 2.7 and 4.6 ps
       (runs/spur.*.txt). The loop bench's settling run holds 104, 134 and 70 cycles at tt,
       slow and fast (runs/loop.*.txt).
   * - 8
     - Full flip-flop loads add 768 devices, and long duty averages make one seed take up to
       three hours. A 500-device tloop takes up to 52 minutes.
     - Blocks CI time and lock_tt
     - Three clkinv_2 inputs and 40 fF a phase, decisions of 40 ns from a settled average, a
       tloop started 0.3 ns off with a 45-minute guard.
     - runs/tloop.tt.md: 875 kit devices, over the plan, and 19.8 CPU-minutes for a 1.0 us lock
       run at pump code 0 with 72 held cycles. CI prints each bench's CPU time and the total
       (case 14).
   * - 9
     - 95.3 MHz times 32 is 3049.6 MHz, under the 3.05 GHz first written for the band edge.
     - Margin
     - band_low is locked at 3.0496 GHz.
     - vco bench, every corner.

Second reading
--------------

The second reading found four cases in the plan. Each was checked against the circuit as built,
by the shortest run that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - With d = clk90 and dref = clk270 the I/Q flop reads 0 when I leads, while the logic takes
       its output as iq_lead. A good part would restart its core twice and set cal_fail.
     - Function with no row
     - iq_flop is connected with d = clk270 and dref = clk90, and q = 1 means I leads. The iq
       bench must require q = 1, and the model's iq_lead is taken by the same sampling.
     - iq_flop bench at tt, slow and fast: q_i_lead = 1 and q_q_lead = 0, held by the project's
       rows iq_flop_i_lead and iq_flop_q_lead. The iq bench requires q = 1 after every start
       (wrong_order_starts = 0 at every corner, runs/iq.*.txt).
   * - 11
     - A count difference taken afresh in each 256-cycle window misses a VCO parked 0.6 % low
       at a vctrl limit (1.6 counts a window), so the loop slips a cycle every 160 reference
       cycles with the lock bit set.
     - Blocks lock_time and cal_fail
     - The difference accumulates from lock and is not cleared at a window boundary, with loss
       at three (doc/logic.rst).
     - Logic testbench case with fb_clk 0.3 % slow after lock: loss is flagged within 867
       reference cycles against 1300 (runs/logic.tt.md).
   * - 12
     - Bandwidth judged at the two end references can miss the Kvco extremes between them.
       At tt the vco bench gives 32.9 to 126.9 MHz/V, and no pump code keeps bands 1 to 4
       within 1.5 to 4.5 MHz over the whole window.
     - Blocks loop_bw
     - The model bench computes bandwidth and peaking at the least and greatest local Kvco
       over every lock point the logic can accept from 95.3 to 100 MHz, with that band's
       cpsel, and judges every value. Repair 4 below narrowed the spread.
     - runs/loop_table.*.txt (loop equations on the schematic's Kvco) and the model bench's
       bw_mhz and peaking_db at every corner (runs/model.*.txt).
   * - 13
     - The monitor's two StrongARMs kick vctrl at each evaluation. Clocked in lock they put 44 mV
       peak to peak on vctrl (124 mV at tt with the later 18 um2 comparator pair), a spur of
       -37.4 dBc at 100 MHz/V against -42 dBc, which the spur figure from pump ripple alone
       can't see.
     - Blocks spur
     - mon_clk is held low outside vctrl_check (doc/logic.rst), and the spur bench carries the
       monitor on vctrl in its locked state.
     - mon_kick bench at every corner, held by the project's row monitor_stopped (0.0001 mV or
       less). The logic bench checks mon_clk on every cycle, and the spur bench carries both
       comparators with their clock held low (-89.4, -87.7 and -90.3 dBc).

Third reading
-------------

The third reading took the first loop's runs and the plan for the logic, the fitted model and
the corners, and looked for faults that lie between the parts. Case 19 came from short runs of
the oscillator at fast and tt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - About 151 CPU-minutes were left after the vco bench and tloop. A duty bench that lets the
       detector settle for six decisions needs about 200 CPU-minutes for 24 seeds, a 30 us cold
       start in the behavioural loop at 3.2 GHz about 15 minutes, and tloop beside three other
       runs can pass its 45-minute guard.
     - Blocks CI and can fail lock_tt
     - The duty bench drives each decision from a settled start, the model switches off its
       3.2 GHz outputs for long runs, the cold start runs the logic through Verilator, and each
       bench measures only what its figures need.
     - CI prints each bench's CPU time and the total: 140.2 CPU-minutes and 38.2 minutes of
       wall time for the whole signoff run on 8 cores (runs/cpu.ci.txt, runs/signoff.ci.txt).
   * - 15
     - The trapezoidal rule runs a tank 0.13 % slow at 50 steps a cycle and 0.03 % at 100, so a
       preset from the bench can't land within 1 MHz of the loop's lock point, and two short
       reads pass an oscillator that is still drifting.
     - Misleads the fitted model
     - One transient a band with a vctrl staircase from preset taps, each point read once the
       extrapolated remainder is small, and presets corrected for each run's time step.
     - vco bench: settle_rem_mhz 0.35, 0.51 and 0.18 MHz at tt, slow and fast (row
       vco_settled). tloop's preset, band 8 at 1.042 V read from the tt table with the 6 ps
       step's correction, lies 0.51 MHz from the lock point (doc/notes/tloop-preset.md).
   * - 16
     - A core started Q ahead runs about 11 % low, so no band reaches the reference, the search
       ends in cal_fail and the I-lead check after lock never runs.
     - Blocks start-up from a Q-ahead state
     - The sequencer reads the order after start-up, after a failed search and after lock, and
       restarts the core through en at most twice.
     - iq bench at three corners: every start ends I ahead, the Q-ahead kick at slow band 15
       after one restart (runs/iq.*.txt). With the planted fault directivity the bench counts
       8 wrong-order starts at tt. Logic bench cases with iq_lead 0.
   * - 17
     - band_high is judged over 0.4 to 1.3 V while the logic accepts lock only inside 0.55 to
       1.15 V. At slow band 0 reached about 3.202 GHz inside the window.
     - Blocks lock_time at slow
     - Coverage is judged inside the window as rows of the project's own, and the top band
       reaches 3.30 GHz at slow before extraction.
     - vco bench: f_high_win_ghz 3.468, 3.331 and 3.615 GHz and f_low_win_ghz 2.871, 2.739 and
       3.028 GHz at tt, slow and fast (rows win_high, win_high_layout, win_low, win_overlap).
   * - 18
     - iq_flop's clock pin delays clk0 by 1.83 ps in every seed, which with the budget's other
       lines passes 5 degrees.
     - Blocks quad_err
     - iq_dummy, an equal clock pin, on clk90, clk180 and clk270.
     - iq_dummy bench: charge ratio 1.011, 1.032 and 1.003 (row iq_dummy_charge). qbuf bench
       with eight seeds on the extracted core: at most 3.89 degrees at slow since the converters'
       lvt input NMOS (runs/qbuf.slow.txt).
   * - 19
     - Twice the oscillation frequency crossed the tail pair's odd-mode resonance (6.4 GHz), so
       12 of 16 bands at fast tuned backwards over part of the range.
     - Blocks band_overlap at fast and loop_bw
     - Tail coils of 0.7 nH put the odd-mode resonance at 12.1 GHz, clear above twice the
       highest band at every corner (doc/notes/qvco-tail-resonance.md).
     - vco bench: rising_bands 16 at every corner (row rising_bands), overlap_min_frac 0.472,
       0.457 and 0.435. Quadrature with a 0.2 % tank offset within 0.41 degrees
       (runs/qvco_quadrature.md).

Repairs after the first loop
----------------------------

The review of the first loop asked for ten repairs. Each has a run that shows it, and the design
failures behind them have notes in doc/notes/.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Repair
     - Change
     - Run
   * - 1
     - Backward tuning at fast (case 19)
     - Tail coils 0.7 nH (qvco-tail-resonance.md)
     - runs/vco.{tt,slow,fast}.txt, rising_bands = 16
   * - 2
     - Coverage inside the lock window (case 17)
     - Larger bank and fixed capacitance retuned for 3.33 GHz at slow inside the window
       (qvco-tuning-range.md)
     - runs/vco.slow.txt, f_high_win_ghz = 3.331
   * - 3
     - The vco bench read before the oscillator settled (case 15)
     - Staircase transient from preset taps, fast taps, extrapolated remainder
       (vco-bench-settling.md, qvco-tap-settling.md)
     - settle_rem_mhz at most 0.51 MHz; tloop's preset 0.51 MHz from its lock point
   * - 4
     - Local Kvco spread (case 12)
     - Coupling capacitors smaller than the varactors, sections 0.5 V apart
       (qvco-kvco-spread.md); PUMP reset value 150 uA in every band
     - Kvco 61 to 123 MHz/V, within 1.23:1 a band at tt; bw_mhz 1.850 to 3.570 MHz and
       peaking at most 1.342 dB at every acceptable lock point of the three corners
       (runs/model.*.txt, model)
   * - 5
     - vb1 shared by a varactor tap and the bias reference
     - The reference loop takes its 0.85 V from a divider of its own (bias-tap-recovery.md)
     - runs/bias.*: a 40 fC kick on vb1 moves no bias current by more than 0.01 %
   * - 6
     - Pump mismatch 3.59 % at slow, code 3
     - Up source cascode kept in saturation (cp-slow-up-headroom.md)
     - runs/cp.*.txt: 1.01, 1.24 and 1.30 % worst (row cp_match)
   * - 7
     - Divider release next to a clock edge never simulated
     - Release cases around the edge and the recovery boundary added to the div8_static bench
     - runs/div8_static.*.txt: first period 10.0 ns in every case (row div8_first_period)
   * - 8
     - I/Q order after a strong kick (case 16)
     - Order read after start-up and a failed search, restart through en; directivity devices
       at 10 um (qvco-directivity-size.md)
     - runs/iq.*.txt, wrong_order_starts = 0 at every corner
   * - 9
     - Load skew from iq_flop's clock pin (case 18)
     - iq_dummy on clk90, clk180 and clk270 (iq_dummy-design.md)
     - runs/iq_dummy.*.txt (row iq_dummy_charge)
   * - 10
     - Small defects: committed waveform files, "Stack = 0" taken as a figure, subcircuit
       header lines
     - tests/cases/make_cases.py makes the waveforms at test time, tools/bench.py takes only
       whole "name = number" lines, headers removed
     - tests/test_bench.py and the waveform tests; `make bench BLOCK=lpf CORNER=ss`

The drawn core
--------------

Drawing qvco_core and simulating its extraction found seven faults that the schematic hid. Each
has a note in doc/notes/ and a run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The wiring and MIM plates of the drawn core (63 to 69 fF a tank node, 15 fF a varactor
       gate, 8 to 29 fF a bank node) lowered the top of the window by 9.9 to 10.2 % and its
       bottom by 5 %, against the one to three percent planned. At slow the top band reached
       2.991 GHz inside the window.
     - Blocks band_high, win_high and lock at slow
     - Fixed tank capacitor from 132 to 95 fF, and the three lower bank bits enlarged
       (qvco_core-extracted-recentre.md). win_high_layout, which budgeted the schematic for
       the wiring, stays missed at slow.
     - core bench on the extraction (row core_coverage) and the vco bench at three corners
   * - 21
     - At fast the extracted switch nodes weakened the LSB by 22 % against the MSB's 14 %, so
       the carries into bits 2 and 3 were wider than the varactors' swing and left a 6.8 MHz gap
       inside the window between bands 7 and 8.
     - Blocks a lock point near 3.24 GHz at fast
     - Lower bits 15, 8 and 2 % above binary (attempts 2 and 3 of
       qvco_core-extracted-recentre.md)
     - vco bench, win_overlap and band_overlap at three corners
   * - 22
     - Magic writes every finger as a device, 84 MOSFETs and 96 varactors, and the vco bench ran
       seven times slower, over 2 CPU-hours at three corners.
     - Blocks CI's CPU budget
     - tools/merge_fingers.py writes the fingers in the schematic's form, and signoff checks the
       netlist against the schematic and Magic's capacitance (qvco_core-extracted-fingers.md)
     - tests/test_merge_fingers.py; pex in signoff/qvco_core.toml
   * - 23
     - With the extraction KLU stopped at the first time step in every band, and a 0.01 fF shunt
       on every node, which let it start, stopped the varactors from tuning.
     - Voids every bench that holds the core
     - The sparse solver in every deck that holds the core except tloop
       (qvco_core-extracted-first-step.md)
     - every bench holding the core in CI
   * - 24
     - Magic's full rules mark all 96 varactor gates with licon.16, and a lone varactor from the
       kit's own generator is marked the same way.
     - Blocks a clean DRC
     - None in the design. The item stays open as a tool row; the kit's KLayout deck finds
       nothing (qvco_core-layout-varactor-drc.md)
     - drc in signoff/qvco_core.toml

   * - 25
     - On the extracted core the 97.5 MHz preset moved to band 6, where the whole IP's operating
       point failed source stepping and fell back to the transient operating point. tloop ran
       past its 45-minute guard in CI (commit 508e147).
     - Blocks lock_tt
     - tloop runs at 96.0 MHz in band 8, whose operating point source stepping finds
       (tloop-band-six-operating-point.md); the cause in band 6 is not found
     - lock_tt in CI
   * - 26
     - The kit's generic res_high_po model is noiseless, and the fixed-width model that the
       extraction uses is not. The VCO share of the jitter estimate rose from 0.200 to 0.876 ps
       at tt with the extraction, most likely from the core's bias resistors.
     - Understates every noise figure on the schematic
     - None yet: listed as res_noise_model. The jitter row holds at 0.909 ps.
     - model bench at tt (jitter)

Repairs after the third reading
-------------------------------

- The model bench ran its decks through a runner of its own, which repeated the first-step
  retry of donq/command.py, and the cold start and the noise budget had two more. All four
  now use run_deck in donq/command.py, tested in tests/test_command.py with a stand-in
  ngspice for the retries. The model and loop benches gave the same figures at tt on the
  schematic.
- The retry still steps round the varactor model's fragile start rather than fixing it. That
  is written in doc/notes/model-varactor-first-step.md and stays open.

Finds from the block work
-------------------------

These cases turned up while the blocks were built and run, after the three readings. None of them
moves a row of the specification as it stands, except where the entry says so. Each is closed
with the run that covers it, or left open with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 27
     - vctrl_ref's taps come from a resistor ladder across vdd, so the window that the logic
       accepts is 0.523 to 1.092 V at slow and 0.578 to 1.208 V at fast. The rows win_low and
       win_high judge coverage inside 0.55 to 1.15 V only.
     - Could hide a coverage gap at slow
     - Two rows of the project's own, win_low_accepted and win_high_accepted, judge coverage
       inside the window of the corner's own vctrl_ref taps, which the vco bench now reads. At
       slow the taps sit at 0.523 and 1.092 V and the bands cover 2.725 to 3.214 GHz there. The
       least overlap inside that window (0.138 at slow) is printed, because win_overlap already
       stands unmet (vctrl-window-supply.md).
     - win_low_accepted and win_high_accepted in the vco bench at every corner
       (runs/vco.slow.txt)
   * - 28
     - The divider runs free from start-up, so the loop closes on an arbitrary phase error and
       vctrl swings by most of a volt at loop closing (cold-start.md).
     - Lengthens acquisition, no row missed
     - None in the design. The model's cold starts close the loop the same way and lock in
       21.7 to 22.8 us against the 40 us allowed. Releasing the divider on a reference edge is
       left open.
     - lock_time in the model bench (runs/model.*.txt)
   * - 29
     - With restart on loss cleared in CTRL, a loop slipping by less than 0.39 % is declared in
       lock again, because the count criterion holds one count over 256 cycles
       (logic-lock-returns-without-restart.md).
     - Only with a non-default setting
     - None. The criterion is the plan's, restart on loss is set at reset, and the sticky loss
       bit in STATUS records the slip until it is written.
     - logic bench, case "the same at 97.5 MHz, restart on loss clear" (runs/logic.tt.md)
   * - 30
     - A strong start (0.5 V on the Q tank) holds the core Q ahead in bands 0 and 15 at every
       corner. Kicks up to 80 mV turn by themselves (qvco-strong-kick-q-ahead.md).
     - Closed by the logic
     - The sequencer reads iq_q after start-up, after the search and after lock, and quenches the
       core through en, twice at most, before it flags a failure. Band 6 is not kicked in the iq
       bench.
     - logic bench iq cases (four Q-ahead cases), iq bench and iq_order at every corner
   * - 31
     - iq_flop's d and dref inputs delay clk90 and clk270 by about 0.5 ps at slow against the
       0.3 ps estimated. iq_dummy balances the clock pins only (qbuf-converter-mismatch.md).
     - Adds to quad_err at slow
     - None. An equal input load on clk0 and clk180 would need a dummy data cell in every
       bench's phase loads. quad_err holds at every corner since the converters' lvt input NMOS.
     - qbuf bench (quad_err)
   * - 32
     - The varactors and other load put C2 at 1.43 to 1.84 pF against the 0.9 pF planned, and
       lpf still draws 0.66 pF (model-fit.md).
     - Moves the ripple pole, no row missed
     - None. The model bench measures C2 at every lock point and judges bandwidth and peaking
       with it. Re-centring lpf's drawn C2 is left open.
     - loop_bw and loop_peaking in the model bench at every corner
   * - 33
     - With pump code 0, a loop started 0.3 ns off lock needs up to 90 reference cycles to enter
       and hold a 25 ps window (loopbench-settle-tail.md).
     - Slow settling tail, no row missed
     - The loop bench's settling run lasts 160 cycles and holds 104 to 134 at the corners.
       The tail comes from the real pole next to the loop zero and is left as designed.
     - lock_settle in the loop bench at every corner
   * - 34
     - At slow the converters' duty runs far from a line over the trim codes, and the trim step
       is 0.40 % against the 0.2 % planned (model-converter-duty.md).
     - Coarser trim at slow, no row missed
     - None. The duty SAR searches the real curve, and duty_trimmed holds with the detector
       offset at every corner.
     - duty bench (duty_trimmed)
   * - 35
     - With the 18 um2 comparator pair, the clocked monitor puts 124 mV peak to peak on vctrl at
       tt (vctrl-monitor-kickback.md).
     - Limits the monitor to vctrl_check
     - The monitor clock is held low outside vctrl_check, which the row monitor_stopped judges.
       A clocked monitor in lock is not supported.
     - mon_kick bench (monitor_stopped)
   * - 36
     - tloop holds 875 kit devices against the 350 planned and takes 16 to 28 CPU-minutes at tt
       (tloop-run-time.md).
     - CI time only
     - None. The run fits the 45-minute guard, and CI stays inside its CPU budget, printed at
       the end of its log.
     - tloop in CI (runs/cpu.ci.txt)
   * - 37
     - The kit's generic res_high_po model is noiseless (isnoisy=0), while the fixed-width
       res_high_po_0p35 that the extraction gives is not. Every schematic block, the loop
       filter's 20 kOhm included, simulates noiseless resistors.
     - Understates the jitter estimate
     - None in the netlists. The fixed-width models differ in resistance from the generic one
       at the same size, so swapping them re-centres every bias. The filter resistor's thermal
       noise, calculated as 4kTR through the loop's transfer with the budget's pump, filter and
       Kvco (tools/filter_noise.py, a calculation, not a simulation), gives 0.07 to 0.08 ps,
       which adds under 0.004 ps in quadrature to the 0.909 ps estimate. The noise of the bias
       resistors in the schematic blocks is not estimated.
     - jitter in the model bench at tt (runs/model.tt.txt)

Corner crossings
----------------

Every block's own bench was run once at the four crossings of the specification's ranges (ss at
-40 C, ff at 125 C and 1.71 V, ss with res and cap low, ff with res and cap high), outside CI,
by crossings/run.py. runs/crossings.md holds every figure. The sign-off corners put ss at 125 C,
so the three cases at ss and -40 C below had not been run before.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 38
     - At ss and -40 C div8_static does not divide. Its master keeper (0.42/1 um) beats the
       input transmission gate, whose PMOS threshold is highest there, so fb_clk never rises
       (crossing-div8_static.md).
     - Blocks lock at ss, -40 C
     - Closed. Each master keeper is now a clocked (C2MOS) inverter that is off while its
       input gate is open (attempt 2), so the gate never fights it. Attempt 1 (keepers at
       L = 2 um) divided too but was withdrawn for the whole IP's operating point, and
       attempt 3 (a wider input PMOS) failed tloop's source stepping. The divider draws 3 to
       13 uW less and its reset recovery grows by 7.5 to 22.5 ps.
     - div8_first_period_cold (slow at -40 C, 9.99964 ns) in CI, div8_static bench at every
       crossing (runs/crossings.md)
   * - 39
     - At ss and -40 C the pfd does not re-arm. The arming node stops at 0.62 V because xupi
       loses to the keeper xukn (crossing-pfd.md). At fast the same fight left up unarmed
       1.2 ns after a reset, which no row caught.
     - Blocks lock at ss, -40 C
     - Closed. Each arming keeper's pull-down is in series with an NMOS gated by its own
       side's input, so it lets go while xupi or xdpi re-arms (attempt 2). At fast the up
       share in the frequency-error case is 44.2 % against 26.7 % before, and the detector
       draws 4 to 36 uW less. Attempt 1 (L = 4 um) was withdrawn with entry 38's, and
       attempt 3 (a wider arming PMOS) hung the model's filter deck at fast.
     - pfd_rearm_cold (slow at -40 C) in CI, pfd bench at every crossing (runs/crossings.md)
   * - 40
     - At ss and -40 C the low monitor comparator needs 13.5 to 15.2 ns to decide at the vlo
       tap, while vctrl_check read it one reference cycle after mon_clk rose. A false too_low
       steps the band and can end the calibration in its failed state
       (crossing-strongarm.md).
     - Can fail calibration at ss, -40 C
     - vctrl_check holds mon_clk high for three cycles and reads the comparators two cycles
       after it rises, so the low monitor has 16 ns once the flops' clock-to-output and set-up
       at slow are taken off. It decides in 15.24 ns at 2 mV at ss and -40 C. A check takes
       four cycles. The strongarm bench itself, which clocks at 100 MHz, still fails at ss and
       -40 C, because it gives the comparator 5 ns.
     - monitor_decision (slow corner at -40 and 125 C) in CI, logic bench, flow slack
   * - 41
     - At ss and -40 C the converters' input inverters have thresholds that add up to nearly
       the supply. clk0 has no edge at trim codes 0 and 16 and reaches 48.9 % at code 63, so the
       duty trim can't reach 50 % there (crossing-cml2cmos.md).
     - Blocks duty_trimmed at ss, -40 C
     - Closed. lvt input NMOS, with each converter's keeper latch pinned by .ic in every deck,
       since at their first try they stalled the operating point of the qbuf deck at fast
       (crossing-cml2cmos.md, iq-check-cold-mismatch.md).
     - cml2cmos bench at ss_cold (runs/crossings.md), duty bench at ss_cold
       (runs/duty.ss_cold.txt)
   * - 42
     - At ss with res and cap low the core's coverage margin falls to 6.8 MHz (162.0 MHz at tt),
       because the bottom of the window rises to 3.043 GHz.
     - Thin margin, no row missed
     - None.
     - core bench at ss_rc_low (runs/crossings.md)
   * - 45
     - At ss and -40 C the I-lead checks ran at trim code 0, where the phases have no edges, and
       read iq_flop's power-up state.
     - Can fail calibration
     - Trims held at code 48 until the first trim (iq-check-trim-code.md).
     - iq_check rows, logic bench
   * - 46
     - With mismatch there the check misread in 7 of 8 samples: converters stopped phases and
       iq_flop kept its last decision.
     - Can fail calibration
     - lvt converter input NMOS, equaliser xeq in iq_flop (iq-check-cold-mismatch.md).
     - iq_check_lead_cold_mismatch; iq_check, eight samples, every corner and crossing

CI run time
-----------

The CI runs after the crossings ran longer than the budget that the specification sets (30
minutes on 8 cores, 240 CPU-minutes), and two of them failed on time-outs rather than on a row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The loop bench ran its locked and stepped transistor runs one after the other, about
       7 minutes each at fast on 2026-12-22, so it came within a few minutes of its 20-minute
       guard and went past it at fast in CI on f8d9704 and, by its missing CPU records, at
       every corner in the landing CI of c0c84b5. The vco bench (18.6 minutes at slow) and the
       model bench at tt (12.9 of 16 minutes) were close to theirs too
       (loopbench-ci-guard.md).
     - CI fails with no row missed
     - Open. The independent runs go side by side, one ngspice thread each: the loop bench's
       two transistor runs, the model bench's three cold starts and its noise budget at tt,
       and the vco bench's two halves of the bands. The guards are unchanged. In the CI run of
       d301f2c the loop and vco benches finished at every corner (loop at fast in 17.5
       minutes, vco in 13.4), but the model bench at tt ran past its 16 minutes, because
       signoff's eight jobs and the benches' own extra simulations shared eight cores. The
       noise budget now runs beside the cold starts and signoff gets three quarters of the
       cores (Makefile). In the CI run of 3d2d03e on two cores every bench finished inside
       its guard.
     - loop at fast (14.1 minutes), model at tt (5.8 with the noise budget beside the cold
       starts) and vco at tt (7.9) alone; CI of d301f2c; release run of 77710b4; CI of 3d2d03e
       (runs/cpu.ci.txt)
   * - 44
     - CI used 340.8 CPU-minutes on f8d9704 and 358.9 in the landing CI of c0c84b5 against
       240, where f26486b had used 194.8. The benches themselves changed little. The machine
       was slower: div4_tspc took 30 s alone against 18 s a run in the f26486b CI, and eight
       copies of the iq deck side by side took only 5 % longer than one.
     - Over the CI budget; on 2 cores over two hours
     - The flow bench's own CPU (843.6 s on one thread) is printed apart, since it simulates
       nothing. The pump_mirror fault is judged on jitter, whose row is set at tt alone, so it
       runs the model bench once in place of three times (jitter 1.853 ps against 1.5 under
       the fault at tt in the f8d9704 run). tloop runs 0.85 us in place of 1 us, which keeps
       43 held cycles against the 30 of lock_tt. Open: the CI run of d301f2c still used
       347.0 CPU-minutes of simulation (360.5 with the flow) and 67 minutes, and the release
       run 338.3 CPU-minutes. The CI run of 3d2d03e, with the same benches and one more, used
       155.0 CPU-minutes of simulation and 82 minutes under taskset on two cores; the flow bench
       took 6.0 CPU-minutes there against 13.5, so the machine ran about twice as fast. The
       wall time on two cores is still over the 30 minutes aimed at.
     - CI of d301f2c, release run of 77710b4, CI of 3d2d03e (runs/cpu.ci.txt)
