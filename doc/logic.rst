Logic rules
===========

The logic (rtl/) is not built yet. These are the rules it must follow that the block benches and
the second review of the plan have fixed so far. Each one is on the pending list until the logic
and its testbench exist.

I/Q order
---------

iq_lead is iq_flop's q, synchronised by iq_status. iq_flop samples clk270 against clk90 at the
rising edge of clk0, so q = 1 means I leads Q. With I leading, clk90 is still low and clk270
high when clk0 rises. The iq_flop bench reads q = 1 for I leading and q = 0 for Q leading
(runs/iq_flop.tt.md, schematic). The sequencer restarts the core through en when iq_lead reads
0 after lock, at most twice, and then sets cal_fail.

Loss of lock
------------

From the moment lock is declared, fb_count keeps a running difference between the feedback
count and the reference count. The difference accumulates and is never cleared at a window
boundary. Loss of lock is flagged when its magnitude reaches three. A difference taken afresh in
each 256-cycle window would miss a VCO parked at a vctrl limit 0.6 % low, because each window
then differs by only 1.6 counts, while the loop slips a cycle every 160 reference cycles.

The logic testbench must include a case in which fb_clk runs 0.3 % slow after lock. Loss of lock
must be flagged within 1300 reference cycles: 1000 cycles for three counts at 0.3 %, and one
256-cycle window of margin for the read.

Monitor clock
-------------

mon_clk runs only while vctrl_check reads the two comparators, and is held low in every other
state, reset included. A clocked comparator draws charge from vctrl at each evaluation and
returns it at reset. Clocked at 100 MHz in lock, the two monitor comparators put 44 mV peak to
peak on vctrl, a reference spur of -37.4 dBc at 100 MHz/V, against -42 dBc allowed. With the
clock held low the ripple is under 1 uV (mon_kick bench at tt, runs/mon_kick.tt.txt, schematic).

Pump enable
-----------

pump_en is low whenever hold is asserted, because the hold amplifier of vctrl_ref can't
overpower the pump (runs/vctrl_ref.tt.md).
