Logic
=====

The calibration and status logic is synthesisable SystemVerilog in rtl/, one module a file, with
donq_ctrl at the top. It runs on the reference clock. rst_n is asserted asynchronously and
released through two flops, and only the Gray count of fb_clk and its own reset synchroniser run
on fb_clk. CTRL resets with enable and start set, so the part calibrates from reset with no bus
traffic.

The logic passes Verilator's lint with -Wall and no waivers, and runs in Icarus 13. Through
``yosys -p "read_slang rtl/*.sv; synth -top donq_ctrl"`` it maps to 1515 generic cells, 271 of
them flip-flops (runs/logic.tt.md). The README gives its figures through the stock flow.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Module
     - Function
   * - donq_ctrl
     - Top. Reset synchroniser, the band and trim multiplexers, and cpsel from PUMP.
   * - sequencer
     - The calibration steps, their waits and timeouts, and the restart counts.
   * - fb_count
     - Free-running 10-bit Gray counter on fb_clk, read through two flops on ref_clk. A stopped
       fb_clk reads as a constant, so every count taken from it is zero.
   * - band_search
     - Binary search on windowed counts, and the band register with its one-band steps.
   * - vctrl_check
     - One clocked read of the two monitor comparators.
   * - lock_detect
     - Lock and loss of lock from the running difference of the two counts.
   * - iq_status
     - Two-flop synchroniser on iq_flop's output.
   * - duty_sar
     - Four 6-bit duty trims, run in step.
   * - regs
     - Registers on the synchronous bus.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - Port
     - Dir
     - Meaning
   * - ref_clk
     - in
     - reference clock, 95.3 to 100 MHz
   * - rst_n
     - in
     - reset, asserted asynchronously, released synchronously inside
   * - fb_clk
     - in
     - divided VCO clock (div8_static output)
   * - iq_q
     - in
     - iq_flop output, 1 = I leads Q
   * - mon_lo, mon_hi
     - in
     - monitor comparators, 1 = vctrl above 0.55 V and above 1.15 V
   * - duty_q[3:0]
     - in
     - duty comparators of clk0, clk90, clk180 and clk270 (bit 0 to 3), 1 = duty above 50 %
   * - addr[3:0], wdata[7:0], wen
     - in
     - register bus
   * - rdata[7:0]
     - out
     - register bus, registered
   * - band[3:0]
     - out
     - bank code, a higher code lowers the frequency
   * - cpsel[1:0]
     - out
     - pump setting of the current band, from PUMP
   * - vco_en
     - out
     - oscillator enable, low quenches the tanks
   * - div_rstb
     - out
     - divider reset, low = reset
   * - hold, holdb
     - out
     - vctrl held at 0.85 V while hold is 1
   * - pump_en
     - out
     - pump enable, 0 whenever hold is 1
   * - mon_clk
     - out
     - monitor comparator clock, runs only while vctrl_check reads
   * - duty_clk
     - out
     - duty comparator clock
   * - trim0[5:0], trim90[5:0], trim180[5:0], trim270[5:0]
     - out
     - cml2cmos trim codes, a higher code gives a higher duty
   * - lock, cal_done, cal_fail, busy, iq_lead
     - out
     - status, also in STATUS

Sequence
--------

A calibration runs these steps in order:

1. Start-up. vco_en is high, hold is high, pump_en is low and div_rstb low while the core and the
   bias start. The divider is released 16 cycles before the end of the step.
2. I-lead check (below).
3. Band search, with vctrl held at 0.85 V (below).
4. Loop closing. hold falls, pump_en rises one cycle later, and the loop acquires for a fixed
   count.
5. vctrl check. mon_clk gives the monitor one evaluation. With vctrl outside 0.55 to 1.15 V the
   band steps one code toward the centre of the window (up when vctrl is low, down when it is
   high) and the loop acquires again.
6. Lock. The count criterion must hold for one window.
7. I-lead check again, with the loop closed.
8. Duty trim.
9. Locked. cal_done is set and busy falls.

Every step ends on a count of reference cycles, and each wait on another module has a timeout.
The counts are parameters of the modules. The times below are at 95.3 MHz, the slowest
reference.

.. list-table::
   :header-rows: 1
   :widths: 26 22 14 14 24

   * - Step
     - Cycles
     - Time (us)
     - Budget (us)
     - Timeout (cycles)
   * - Start-up
     - 160 (divider released at 144)
     - 1.68
     - 2
     -
   * - I-lead check
     - 8
     - 0.08
     -
     -
   * - Band search
     - 5 x (16 + 256 + 1)
     - 14.3
     - 14.4
     - 1536
   * - Acquisition
     - 256
     - 2.69
     - 3
     -
   * - vctrl check
     - 4
     - 0.04
     -
     - 8
   * - Lock window
     - 256 + 2
     - 2.71
     - 2.6
     - three windows, and 1024
   * - I-lead check after lock
     - 8
     - 0.08
     -
     -
   * - Duty trim
     - 6 x (16 + 2) + 1
     - 1.14
     - 2
     - 256
   * - Each band re-step
     - 256 + 4
     - 2.73
     - 5.6 with the lock window
     -

A calibration with no re-step takes 2173 cycles from the release of rst_n, 22.8 us at 95.3 MHz.
With two re-steps it takes 2693 cycles, 28.3 us, which meets the 30 us target of the cold-start
budget and the 40 us row. The lock window alone is 0.1 us over its 2.6 us line.

Band search
-----------

Each window counts fb_clk over 256 reference cycles after 16 cycles of settling. At the lock
point fb_clk runs at the reference, so the target count is 256. The search starts at code 8 and
takes four binary steps, MSB first. A count of 256 or more means the band is at or above the
target frequency, and the step keeps its bit, which moves to a lower frequency. A lower count
clears the bit.

The fifth window counts the neighbour of the fourth trial on the other side of the target (one
code up if the fourth trial was kept, one down if it was cleared), and the band whose count is
nearer 256 is kept, the fourth trial on a tie. When the fourth trial is code 15 and was kept,
there is no neighbour and the fifth window is skipped.

The search fails when the kept count is more than 6 away from 256 (2.3 %). Adjacent bands are 2
to 3 counts apart at tt and about 7 in the 120 MHz/V edge table, so a target that a band reaches
is never more than about 4 counts from the nearest band's count. With today's tables a core
running Q ahead (about 11 % low) fails this test at tt and slow. At fast it can pass the search,
and the I-lead check after lock then finds it. COUNT keeps the last window.

The difference between two Gray reads is taken modulo 1024, and the synchroniser's latency is
the same at both ends of a window, so it cancels.

I/Q order
---------

iq_lead is iq_flop's q, synchronised by iq_status. iq_flop samples clk270 against clk90 at the
rising edge of clk0, so q = 1 means I leads Q. With I leading, clk90 is still low and clk270
high when clk0 rises. The iq_flop bench reads q = 1 for I leading and q = 0 for Q leading
(runs/iq_flop.tt.md, schematic).

The order is read right after start-up, before the search, because a core running Q ahead is
about 11 % low and no band would reach the reference. It is read again after every failed search
and after lock. When iq_lead reads 0 the sequencer quenches the core with vco_en low for exactly
8 reference cycles and runs start-up again. This happens at most twice in one calibration. A
third reading of 0 sets cal_fail.

The trims hold code 48 from reset until the first duty trim, so every check of a first
calibration runs at that code. There each phase is high 38.9 to 58.1 % of the cycle in both
checks, at every corner and crossing and over the eight fixed-seed mismatch samples, and iq_flop
reads I ahead in every run (runs/iq_check.samples.txt, doc/notes/iq-check-cold-mismatch.md). Lower codes shorten the pulses
at ss, 1.71 V and -40 C, where they are shortest, and higher codes lengthen them at 125 C. The
iq_check bench runs both checks at the code and band that the logic holds (runs/iq_check.*.txt).
A later calibration runs its checks at the codes of the last trim, with the oscillator's order
unchanged since the flop last read it.

Loss of lock
------------

Lock is declared when the running difference between the feedback count and a reference count,
both started from the same Gray read, stays within one for 256 consecutive cycles. A larger
difference restarts the window. After three failed windows the lock step sets cal_fail.

From the moment lock is declared, lock_detect keeps the running difference between the feedback
count and the reference count. The difference accumulates and is never cleared at a window
boundary. Loss of lock is flagged when its magnitude reaches three. A difference taken afresh in
each 256-cycle window would miss a VCO parked at a vctrl limit 0.6 % low, because each window
then differs by only 1.6 counts, while the loop slips a cycle every 160 reference cycles.

Loss of lock sets the sticky bit in STATUS, which is cleared by writing one. With CTRL's restart
on loss set (the reset value), the search restarts at most twice in one calibration, and a third
loss sets cal_fail. With it clear, the sequencer stays in the locked state and lock_detect looks
for lock again. On a loop that keeps slipping by less than 0.39 % lock can then be declared again
(doc/notes/logic-lock-returns-without-restart.md), and the sticky bit is what records the slip.

The testbench includes a case in which fb_clk runs 0.3 % slow after lock. Loss of lock must be
flagged within 1300 reference cycles: 1000 cycles for three counts at 0.3 %, and one 256-cycle
window of margin for the read.

Monitor clock
-------------

mon_clk runs only while vctrl_check reads the two comparators, and is held low in every other
state, reset included. A clocked comparator draws charge from vctrl at each evaluation and
returns it at reset. Clocked at 100 MHz in lock, the two monitor comparators put 44 mV peak to
peak on vctrl, a reference spur of -37.4 dBc at 100 MHz/V, against -42 dBc allowed. With the
clock held low the ripple is under 1 uV (mon_kick bench at tt, runs/mon_kick.tt.txt, schematic).

A check raises mon_clk for three cycles and reads both comparators two cycles after the rising
edge. The comparators still evaluate once a check. The low comparator decides slowly at ss and
-40 C, where its input pair runs in weak inversion at the vlo tap. In the monitor_resolve bench
(schematic) it took 15.2 ns for 2 mV at that crossing (doc/notes/crossing-strongarm.md), more than
one reference cycle. Two cycles leave it at least 20 ns less the flops' clock-to-output and set-up
time, and the row monitor_decision holds it to that at the slow corner at -40 and 125 C.
mon_lo and mon_hi are taken as synchronous inputs.

Pump enable
-----------

pump_en is low whenever hold is asserted, because the hold amplifier of vctrl_ref can't
overpower the pump (runs/vctrl_ref.tt.md). pump_en rises one cycle after hold falls, and falls
on the edge on which hold rises. hold and holdb are registered from the same next-state term, so
they switch on the same edge.

Duty trim
---------

The trim clears the four codes and runs them in step. For bit 5 down to bit 0 the bit is set, the
RC average is left 16 cycles to settle (168 ns at 95.3 MHz, 160 ns at 100 MHz, against the 100 ns
that the detector's 12 ns pole needs), duty_clk rises, and duty_q is read one cycle later. A phase
that reads 1 (duty above 50 %) clears its bit. duty_clk stays high for two cycles. The result is
the largest code whose duty the comparator, offset included, finds below 50 %. A transistor bench
that trims must follow exactly this order and polarity.

Failures and restarts
---------------------

.. list-table::
   :header-rows: 1
   :widths: 40 36 24

   * - Failure
     - Response
     - Limit
   * - iq_lead reads 0
     - vco_en low for 8 cycles, then start-up again
     - twice a calibration, then cal_fail
   * - search ends more than 6 counts from 256, or times out
     - I-lead check, then search again
     - twice a calibration, then cal_fail
   * - vctrl outside 0.55 to 1.15 V after acquisition
     - one band toward the centre, acquire again
     - twice a search, then cal_fail, or at once when band 0 or 15 would have to step out
   * - no lock window in three tries, or 1024 cycles
     - cal_fail
     -
   * - loss of lock, restart on loss set
     - search again
     - twice a calibration, then cal_fail
   * - vctrl check or trim times out
     - cal_fail
     -

The failed state keeps hold high, pump_en low and cal_fail set, and a new start (writing CTRL
with start set) begins again from start-up. Clearing enable stops everything at once. A
calibration in which no band reaches the reference fails after three searches, within 4500
reference cycles. Through every retry and timeout a calibration without lock ends in cal_fail
within 7000 cycles.

Registers
---------

The bus writes on the rising edge of ref_clk while wen is high, and rdata is registered, one
cycle after addr. Writes are taken from the third cycle after rst_n rises, when the internal
reset has been released. Addresses 9 to 15 read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 10 52 12 18

   * - Addr
     - Name
     - Bits
     - Reset
     - Access
   * - 0
     - CTRL
     - 0 enable, 1 start, 2 manual band, 3 manual trim, 4 restart on loss of lock
     - 0x13
     - read and write, start is set by writing one and cleared when taken
   * - 1
     - BAND
     - 3:0 band override, used while manual band is set, reads the band in use
     - 0
     - read and write
   * - 2 to 5
     - TRIM0 to TRIM3
     - 5:0 trim override of clk0, clk90, clk180 and clk270, used while manual trim is set,
       reads the trim in use
     - 0x30
     - read and write
   * - 6
     - STATUS
     - 0 lock, 1 loss of lock, 2 cal_done, 3 cal_fail, 4 iq_lead, 5 busy
     - 0
     - read, bit 1 is cleared by writing one
   * - 7
     - PUMP
     - cpsel for bands 0-3 (1:0), 4-7 (3:2), 8-11 (5:4) and 12-15 (7:6)
     - PUMP_DEFAULT
     - read and write
   * - 8
     - COUNT
     - last search window count less 256, signed, saturated at -128 and 127
     - 0
     - read

PUMP_DEFAULT is a localparam in rtl/regs.sv, 8'b10_10_00_00 (150 uA nominal in bands 0 to 7 and
250 uA in bands 8 to 15). The drawn core's wiring lowered the local Kvco of the lower bands to
42 MHz/V at fast, so those bands take the larger current. By the loop equations this table keeps
the bandwidth inside 1.5 to 4.5 MHz at every acceptable lock point of the three corners, with 16 %
margin (runs/loop_table.*.txt, from the extracted vco bench); the model bench's bw_mhz judges it. Manual band skips the search and the vctrl check, and manual trim skips
the duty trim.

Testbench
---------

The command bench logic (benches/logic/run.py) lints rtl/ with Verilator, builds the testbench
and the reset test with Icarus into the run folder, runs them, and prints ``failures`` (failed
checks over all cases, with a case that can't run, times out or is not reached counted as a
failure) and ``unknown_outputs``. It exits non-zero when a tool fails. A lint warning counts as
one failure.

The testbench closes the logic's loops around a behavioural plant (benches/logic/plant.sv):

- The VCO frequency is interpolated from a band table at the band and vctrl. fb_clk is that
  frequency over 32, and stops while vco_en or div_rstb is low.
- Under hold, vctrl settles to 0.85 V with a 30 ns time constant. With the pump on, it moves at
  each cycle in proportion to the frequency error, so it walks away from a crossing where a band
  turns back, and stops at 0.4 or 1.3 V. Within 1e-5 of the target frequency the plant phase
  locks and fb_clk takes the reference period exactly.
- The monitor comparators compare vctrl with 0.55 and 1.15 V on the rising edge of mon_clk.
- iq_q follows a settable order. A core running Q ahead runs 11 % low, and a quench can set it
  right after a chosen number of restarts.
- Each duty comparator compares an average with a 12 ns time constant, plus its own offset, with
  50 %. The duty rises 0.158 % a trim step from a raw duty of each phase.
- The converters can be given a lowest code with edges and iq_flop a highest clk0 code at which
  it resets, as at ss, 1.71 V and -40 C. Below the first a phase is stuck low (duty 0). While
  clk0, clk90 or clk270 is below it, or clk0 above the second, iq_q keeps its last value, which a
  case sets at power-up.

Checks made on every cycle of every case: pump_en never high under hold, holdb the inverse of
hold, mon_clk high only during a check (busy, loop closed, not locked, at least 200 cycles of
pumping, exactly three cycles high) and low in reset, duty_clk only while locked and busy, no
unknown output after reset, and every quench exactly 8 cycles. At each rise of lock the bench
counts the fb_clk edges of the 256 cycles before it, which must be 254 to 258. At each band step
under the closed loop, vctrl must have been out of the window on the side the step corrects.

Band tables come from tests/cases/make_bands.py, which reads runs/vco.tt.txt, runs/vco.slow.txt
and runs/vco.fast.txt (figures in tenths of a volt or in mV) and fails on a missing band, grid
point or corner. Only tt has a full record today, so bands_slow.csv and bands_fast.csv were made
with ``--from-notes slow fast`` from the fmin and fmax of each band in runs/vco.slow.md and
runs/vco.fast.md, with each band shaped like its tt curve. The fast table is therefore monotonic
where the schematic is not. The two edge tables are straight bands at 55 and 120 MHz/V whose
neighbours overlap by exactly a quarter band over 0.4 to 1.3 V, as the vco bench measures it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - sweep (tt, slow, fast, edge_k55, edge_k120)
     - 40 references from 95.3 to 100 MHz, plus targets at a middle band's 0.85 V frequency,
       halfway to the next band, and at its 0.55 and 1.15 V frequencies. A target that some band
       reaches inside 0.55 to 1.15 V must give cal_done and lock with the plant locked and vctrl in
       the window, the cold start within 40 us, and each trim equal to the plant's expected code.
       Any other target must end in cal_fail within 4500 cycles without lock.
   * - reference above and below every band (110 and 85 MHz)
     - cal_fail within 4500 cycles, never lock, hold high and pump_en low afterwards.
   * - fb_clk stuck low, stuck high
     - as above.
   * - fb_clk stops in the second search window
     - cal_fail within 4500 cycles, then locks after a new start with fb_clk running.
   * - fb_clk stops in the lock window, and after lock
     - cal_fail without lock, and loss of lock within 16 cycles followed by cal_fail.
   * - fb_clk 0.3 % slow after lock, at 95.3, 97.5 and 100 MHz
     - loss of lock within 1300 cycles, STATUS bit set and sticky, search restarted, lock
       again, bit cleared by writing one.
   * - the same with restart on loss clear
     - loss of lock flagged, no restart for 2000 cycles.
   * - repeated loss of lock
     - exactly two restarts and three locks, then cal_fail.
   * - 1 MHz slip
     - lock never declared, cal_fail within 4500 cycles.
   * - Q ahead at start-up, after lock, until the second quench, for good
     - one, one and two quenches of 8 cycles, each followed by lock, and two quenches then
       cal_fail with iq_lead 0.
   * - ss at -40 C: edges from code 44, flop reset up to code 52, flop powers up reading Q ahead
     - raw duties of 38.6 to 39.3 %, so every trim ends at code 63 with the duty under 50 %.
       cal_done and lock with no quench and no cal_fail, the cold start within 40 us, and each
       trim equal to the plant's expected code.
   * - search misled by 1 to 4 bands each way
     - the hold frequency is offset so the search lands on a wrong band. The band steps and the
       outcome must match a reference model of the stepping rule, and one-step locks, two-step
       locks, step failures and steps in both directions must all occur.
   * - duty trims at both ends
     - codes 63, 0, 15 and 0 for raw duties of 40, 50.6, 47.5 and 49.9 %.
   * - registers
     - reset values, TRIM0 to TRIM3 reading 48 before the trim, unused addresses, STATUS in
       calibration and in lock, readbacks of BAND and the trims, COUNT against the plant's count,
       read-only STATUS bits, cpsel by quarter, manual band (no search), manual trim (overrides
       reading 48 until written, no duty_clk, overrides on the outputs), enable cleared, start in
       the middle of a search.

The reset test starts donq_ctrl and its own signals with no initial values, asserts rst_n, and
counts the output bits that are not 0 or 1 at the reset edge, after 10 cycles in reset and 20
cycles after release. It also requires the analog controls at their reset values.

Results
-------

From the logic testbench, RTL with the behavioural plant (runs/logic.tt.md):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - failures
     - 0
     - 0
   * - unknown_outputs
     - 0
     - 0
   * - longest cold start in the sweeps
     - 24.59 us
     - 40 us
   * - longest loss-of-lock detection at 0.3 %
     - 883 cycles
     - 1300 cycles
   * - longest cal_fail with no band to lock in
     - 4283 cycles
     - 4500 cycles

Every reference of the tt, slow and fast sweeps locked in the band of the search, with no re-step,
at vctrl from 0.571 to 1.140 V. The slow and fast results stand on tables made from notes.

At a quarter-band overlap the band ranges inside 0.55 to 1.15 V leave gaps, and 7 of the 44
targets at 55 MHz/V and 3 of 44 at 120 MHz/V fall in one. Those calibrations end in cal_fail
after two band steps, as the rules require (doc/notes/logic-window-gaps.md).
