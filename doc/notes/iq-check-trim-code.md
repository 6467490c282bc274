# I-lead check at ss and -40 C read a flop that no phase clocked

The sequencer reads iq_lead after start-up, after a failed search and after lock. duty_sar reset its codes to 0 and loaded mid-scale only when the trim started, so every check of a first calibration ran with the four phase converters at code 0. At ss, 1.71 V and -40 C the converters give no edge there, iq_flop is never clocked, and iq_lead is whatever state the flop came up in. A 0 quenches the core twice and ends in cal_fail, and a 1 passes the check without reading the order.

## Seen

The iq_check bench runs the check as the logic does. It takes the band and trim codes from the RTL at its first I-lead check, and runs band 8 and band 0 at the hold level with all four converters, their phase loads and iq_flop. Both of the flop's latches start in the Q-leads state, so the bench reads 1 only from a flop that is clocked and overturns that start. With the trims at 0 (runs/iq_check.before.md, extracted core):

| Corner | Edges in the last 2 ns, fewest of any phase | iq_lead, band 8 and band 0 |
|---|---|---|
| tt | 6 | 1 and 1 |
| slow | 6, with band 0 high only 15 to 17 % of the cycle | 1 and 0 |
| fast | 6 | 1 and 1 |
| slow at -40 C | 0 (band 0 peaks about 10 mV) | 0 and 0 |

The iq bench had held its converters at code 32 and the crossings judged each block alone, so neither ran the check at the codes the logic holds. The logic testbench drove iq_q as an ideal input.

## Cause

At ss and -40 C the converters' input inverters have almost no overdrive and swallow the short pulses of the lower codes (crossing-cml2cmos.md). The logic read iq_flop while it held the trims at the code with the shortest pulses.

## Attempts

Code 63, the widest pulse, was tried first. Every phase then had 5 to 7 edges at every corner and crossing, but iq_flop stopped reading the order. At code 63 clk0 is high 57 to 60 % of the cycle in band 0 at tt, slow and ss_rc_low, which leaves 127 to 128 ps of low time against the 156 ps that the reset PMOS were sized for (iq_flop-reset-memory.md). The sense nodes do not recover, rp starting an evaluation at 1.49 V against 1.84 V on rn, and the flop repeats its last decision. At ss and -40 C it did so even with 155 ps of low time. The iq bench with its converters at 63 read wrong_order_starts 2 at slow, where the band 0 rest and q_ahead starts ended I ahead with the flop at 0.

| Code | tt | slow | fast | slow at -40 C | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| 40 | 1 | 1 | 1 | 0 in band 0 (26 to 27 % high) | 1 | 1 | 1 |
| 44 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| 48 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| 52 | | 1 | | 1 | | | |
| 56 | 1 | 1 | 1 | 0 in both bands (46 to 50 % high) | 1 | 1 | 1 |
| 63 | 0 in band 0 | 0 | 1 | 0 | 1 | 0 | 1 |

The table gives iq_lead from the iq_check deck with one code on all four converters, nominal devices. The rows for 40, 44, 52 and 56 come from scratch copies of the logic with that reset code. The iq bench at slow, band 0 alone, read wrong_order_starts 0 at codes 48 and 56 and 2 at 63.

## Fix

duty_sar resets its codes to 48, and regs resets the trim overrides to the same code. 48 sits in the middle of the codes that work at ss and -40 C. Below about 44 the short pulses are lost, and above about 52 the flop no longer resets. The iq bench now holds its converters at 48. The rows iq_check_edges and iq_check_lead judge the check at tt, slow and fast, and iq_check_edges_cold and iq_check_lead_cold at slow moved to -40 C. The logic testbench's ss case gives the plant's converters edges from code 44 and iq_flop a reset up to code 52, with the flop powered up reading Q ahead. It fails with the trims reset to 0 or to 63.

## Runs after the fix

All from commit 62a6ac0 on 2026-12-22, extracted core, one thread each.

| Run | Result | CPU |
|---|---|---|
| iq_check at tt, slow, fast (runs/iq_check.{tt,slow,fast}.txt) | edges_min 5 to 6, lead_min 1, clk0 high 52.2 to 53.5 % | 32 to 40 s each |
| iq_check at slow moved to -40 C (runs/iq_check.slow_cold.txt) | edges_min 6, lead_min 1, clk0 high 46.8 % in band 8 and 38.8 % in band 0 | |
| iq_check at the four crossings (runs/crossings.md) | edges_min 5 to 6, lead_min 1 | 16 to 19 s each |
| iq at tt, slow, fast (runs/iq.{tt,slow,fast}.txt) | wrong_order_starts 0 | 63, 59 and 78 s |
| logic bench (runs/logic.tt.md) | 2314 checks, failures 0 | 37 s |
| iq_check with eight mismatch samples at tt and fast (`--samples 8`), and at slow with code 48 in a scratch copy | lead_min 1 in every sample | about 150 s each |

## Left open, then mended

With the eight mismatch samples at slow moved to -40 C, iq_lead read 1 in only one sample (runs/iq_check.slow_cold.txt of commit 62a6ac0), and three samples had a phase without edges. No single code served every sample. The cause lay in the converters' input inverters and in iq_flop's reset, and both were mended later (iq-check-cold-mismatch.md).
