Design review
=============

The plan was read against the specification before any circuit existed, and again later by a
second reading of the plan. Each finding below is a failing case worked through the plan's own
numbers. The table keeps what was found, how bad it is, what changed, and which test or run now
covers it. "Not run yet" means exactly that: the covering bench does not exist yet and the item
stands on the pending list.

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
     - The vco bench prints each band's least and greatest local Kvco (runs/vco.tt.txt).
       Bandwidth and peaking at the real lock points: model bench, not run yet.
   * - 2
     - The MSB-first search can end a whole step below the target band, and a short count
       window leaves 11 to 12 MHz of error. At slow about one reference in three never locks.
     - Blocks lock_time
     - Bands overlap by 45 % by design, 256-cycle windows, a fifth window on the neighbour,
       and a vctrl monitor at 0.55 and 1.15 V that steps one band toward the centre.
     - Overlap is printed by the vco bench (overlap_min_frac). The logic testbench sweep and
       the cold starts of the model bench are not run yet.
   * - 3
     - Two short frequency counts declare lock 40 MHz off, a stopped fb_clk hangs the search,
       and loss of lock restarts forever without cal_fail.
     - Blocks lock_time and cal_fail
     - Gray count of fb_clk through a synchroniser, lock within one count for 256 cycles,
       loss at three, a timeout on every wait and cal_fail after two restarts.
     - Logic testbench, not run yet.
   * - 4
     - The transistor run starts at the model's vctrl, so a 2 MHz model offset acts as a
       frequency step and the step figures disagree by 45 %.
     - Blocks model_agree and lock_tr_sign
     - Reference placed on the fb_clk edges by a first pass, then two runs from the same state,
       one with the step, and figures from their difference. The vco bench takes 100 steps a
       cycle.
     - The vco bench runs at 3 ps or less a step. The loop bench is not run yet.
   * - 5
     - clk90 changes 78 ps before clk0 rises, which no master-slave flop resolves at slow, and
       weak directivity devices could let the part start Q ahead unseen.
     - Function with no row
     - iq_flop is a sense-amplifier flop, quadrature error is signed, the sequencer restarts
       the core when I does not lead, and the row iq_order was added.
     - The iq_flop bench reads both orders (runs/iq_flop.tt.md). The iq bench is not run yet.
   * - 6
     - A binary SAR stops below the threshold with one whole step of residue, so 0.4 % steps
       and the detector offset add to 1.2 % and most seed runs fail.
     - Blocks duty_trimmed
     - 6-bit trim at 0.2 % steps, a StrongARM input pair of 6 um2 or more, a second-order
       average with ripple under 0.05 %.
     - The cml2cmos and duty_det benches print the step and the ripple. The duty bench is not
       run yet.
   * - 7
     - 10 % of a 150 ps reset plus 20 ps of path skew puts the static offset near 40 ps, above
       the 25 ps lock window, so a locked loop would read zero held cycles.
     - Blocks lock_settle at slow
     - Replica-biased pump matched within 3 %, 100 ps reset, up and down paths matched within
       3 ps. Offset budget 12 ps.
     - The cp and pfd benches print the match and the path skew, and the pfd bench the static
       offset with the pump at 0.55, 0.85 and 1.15 V (runs/pfd.tt.md). tloop prints the held
       error. The spur bench's static_offset_ps is not run yet.
   * - 8
     - Full flip-flop loads add 768 devices, and long duty averages make one seed take up to
       three hours. A 500-device tloop takes up to 52 minutes.
     - Blocks CI time and lock_tt
     - Three clkinv_2 inputs and 40 fF a phase, decisions of 40 ns from a settled average, a
       tloop started 0.3 ns off with a 45-minute guard.
     - runs/tloop.tt.md records 705 kit devices and 30 to 33.5 minutes, both over the plan,
       and the row lock_tt is met with 41 held cycles.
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
       rows iq_flop_i_lead and iq_flop_q_lead. The iq bench is not built yet.
   * - 11
     - A count difference taken afresh in each 256-cycle window misses a VCO parked 0.6 % low
       at a vctrl limit (1.6 counts a window), so the loop slips a cycle every 160 reference
       cycles with the lock bit set.
     - Blocks lock_time and cal_fail
     - The difference accumulates from lock and is not cleared at a window boundary, with loss
       at three (doc/logic.rst).
     - Logic testbench case with fb_clk 0.3 % slow after lock, not built yet.
   * - 12
     - Bandwidth judged at the two end references can miss the Kvco extremes between them.
       At tt the vco bench gives 32.9 to 126.9 MHz/V, and no pump code keeps bands 1 to 4
       within 1.5 to 4.5 MHz over the whole window.
     - Blocks loop_bw
     - The model bench computes bandwidth and peaking at the least and greatest local Kvco
       over every lock point the logic can accept from 95.3 to 100 MHz, with that band's
       cpsel, and judges every value. The Kvco spread itself is not fixed yet
       (doc/notes/qvco-kvco-spread.md).
     - runs/loop_table.tt.txt (loop equations on the schematic's Kvco). The model bench is not
       built yet.
   * - 13
     - The monitor's two StrongARMs kick vctrl at each evaluation. Clocked in lock they put 44 mV
       peak to peak on vctrl, a spur of -37.4 dBc at 100 MHz/V against -42 dBc, which the spur
       figure from pump ripple alone can't see.
     - Blocks spur
     - mon_clk is held low outside vctrl_check (doc/logic.rst), and the spur bench carries the
       monitor on vctrl in its locked state.
     - mon_kick bench at every corner, held by the project's row monitor_stopped. The spur bench
       and the sequencer are not built yet.
