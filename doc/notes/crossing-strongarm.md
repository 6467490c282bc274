# Low monitor comparator too slow at ss and -40 C

The vctrl monitor compares vctrl with the vlo tap of vctrl_ref in a strongarm (xmonlo in donq). vctrl_check raised mon_clk and read the comparator on the next reference edge, so the comparator had one reference cycle (10.0 to 10.5 ns) less the flops' clock-to-output and set-up time to decide. At the ss_cold crossing (ss, 1.71 V, -40 C, res and cap high) it needs longer.

## Seen

In the strongarm bench at ss_cold, the 0.55 V comparator no longer decides within the bench's 5 ns evaluation. Five of its eight decisions are wrong, its offset search ends at the 20 mV edge of its window (offset_550_mv = 19.98 mV), and a measure finds no output edge, so signoff voids the run. The 0.9 V comparator of the duty detectors is unaffected (offset -0.02 mV, no wrong decision). At ff_rc_high the 0.55 V comparator still decides, but its worst delay is 4.27 ns against 3.72 ns at tt.

The monitor_resolve bench (now benches/monitor_resolve.sp) times one evaluation after a long reset, with the comparator's latch holding the opposite decision, at the vlo tap of the corner's supply (0.5225 V at 1.71 V, 0.5775 V at 1.89 V). Every figure is from the schematic, in runs/crossings.md.

| Corner | Tap (V) | 2 mV (ns) | 8 mV (ns) | 50 mV (ns) |
|---|---|---|---|---|
| tt | 0.55 | 4.21 | 3.67 | 2.90 |
| ss_cold | 0.5225 | 15.24 | 13.49 | 9.74 |
| ff_hot | 0.5225 | 2.58 | 2.33 | 1.91 |
| ss_rc_low | 0.5225 | 4.21 | 3.80 | 3.13 |
| ff_rc_high | 0.5775 | 3.46 | 2.92 | 2.20 |

At ss_cold the logic reads the low monitor before it has decided, even with vctrl 50 mV away from the tap. It then reads whatever the latch holds, which in the strongarm bench was wrong in five of eight decisions. The vctrl check after loop closing takes too_low from this read. A false too_low steps the band up and the loop acquires again, and once the band steps run out the calibration ends in its failed state.

## Cause

The input pair (nfet_01v8_lvt, 24/0.75 um) runs in weak inversion at a 0.52 V gate at ss and -40 C. In a scratch DC sweep at ss with 0.9 V on the drain, one such device carried 8.5 uA at a 0.55 V gate at -40 C, against 21.5 uA at 27 C and 44.8 uA at 125 C. The pair has to pull its own drains and rn and rp down from vdd before the latch regenerates, so the decision time goes roughly as the inverse of that current. The hot crossings are the fastest, and the slow sign-off corner (125 C) hides the case.

## Fix

vctrl_check now reads both comparators two reference cycles after mon_clk rises, with mon_clk held high for three cycles. The comparator still evaluates once a check, so the charge kicked into vctrl does not change. A check takes four reference cycles instead of three. The netlists are unchanged.

From the routed flow's timing at slow (ss, 100 C, 1.60 V, 5 % derate), mon_clk reaches its pin 2.70 ns after the ref_clk edge, and mon_lo must reach its pin 1.10 ns before the capturing edge (a hold buffer, the input buffer, one gate and the flop's set-up, less the capture clock's latency). Two cycles at 100 MHz therefore leave the comparator 16.19 ns, and mon_hi has 16.26 ns. The row monitor_decision holds monitor_resolve.resolve_tap_2mv_ns to at most 16 ns at slow, at -40 and 125 C. The slow corner at -40 C is exactly ss_cold. The limit is rounded down because the bench times from the comparator's own clock, after its clock inverter.

A PMOS-input StrongARM for xmonlo was the other mend considered. It would need a new cell, its own bench and a new mon_kick run, and was not tried.

## Runs after the fix

Every run is from the working tree of commit a184edc on 2026-12-21.

| Run | Result | CPU |
|---|---|---|
| `signoff sim signoff/donq.toml logic --corner tt -j 1` (model) | failures 0, unknown_outputs 0, 2295 checks, cold_start_max_us 24.593, loss_cycles_max 883, every mon_clk pulse three cycles | 100 s |
| `build/venv/bin/python tools/bench.py signoff/donq.toml model tt` (model, logic through Verilator) | lock_time_us 22.789, 21.717 and 22.129, lock_bit_early 0 at each | 951 s |
| `flow/run.sh 2` | route and antenna violations 0, setup slack 0.766 and 3.812 ns, hold slack 0.294 and 0.145 ns at slow and fast | 1012 s |
| `signoff sim signoff/donq.toml monitor_resolve --corner slow -j 1` (schematic) | resolve_tap_2mv_ns 15.242 at -40 C and 4.031 at 125 C, monitor_decision met | 57 s |

The model bench's lock times moved by 0.010 to 0.011 us at 95.3 and 100 MHz against the record of runs/model.tt.txt at commit a184edc (22.778 and 21.707 us), one reference cycle more for the one check of each cold start. Its third reference moved from 97.77 to 98.14 MHz with the band table, so that time (22.129 against 22.203 us) is not a like comparison. The model run took the uncommitted pfd and div8_static netlists of other work in the tree.

The monitor_resolve figures at slow and -40 C equal those of the ss_cold crossing (runs/crossings.md). At 125 C the fixed 0.55 V input decides in 3.14 ns and the tap in 4.03 ns. Margin at ss_cold is 0.76 ns against the rounded limit. The crossings no longer run monitor_resolve, because the row's temperatures would replace each crossing's own.
