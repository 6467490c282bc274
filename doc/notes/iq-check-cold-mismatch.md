# I-lead check misread with mismatch at ss, 1.71 V and -40 C

With device mismatch at ss, 1.71 V and -40 C the I-lead check read Q ahead or read a flop that a phase did not clock. A part that misreads is quenched twice and ends its cold start in cal_fail. Two circuits were at fault: the converters' input inverters, which have almost no overdrive there, and iq_flop, which repeated its last decision when its sense nodes did not reset within the low time of clk0.

## Seen

The iq_check bench at the slow corner moved to -40 C with the eight fixed-seed mismatch samples, at code 48, on commit 056ad80 (runs/iq_check.slow_cold.txt of that commit): band 8 read I ahead in seven samples, band 0 in two (the nominal part and sample 4). In band 0 clk0 was high 10.8 to 31.9 % of the cycle in the samples, and clk270 (sample 5), clk0 (sample 7) and clk180 (sample 8) had no edge.

## Cause

Reading the flop's internal nodes in the band 0 runs (scratch copy of iq_check.sp saving rn, rp, rnb and rpb) showed two faults.

- **Converters.** The standard NMOS and PMOS thresholds of the input inverters add up to within 0.04 V of the supply at this crossing (crossing-cml2cmos.md), so threshold mismatch spreads the duty widely and can stop a phase.
- **iq_flop, short high time.** With clk0 high for 79 ps (sample 1) and 101 ps (sample 6), rn fell only to 1.13 and 0.33 V before clk0 fell and reset it, so rnb never set the SR latch and q kept its Q-ahead start. The nominal part, with 122 ps, took rn to 0.11 V.
- **iq_flop, reset memory.** With all four trims at code 63, the nominal part had clk0 high 50.2 % of the cycle in band 0 and still read Q ahead. rp fell every cycle, and in the 153 ps of low time it came back only to 1.49 V against 1.86 V on rn, so each evaluation started from the last decision. clk270 was high and clk90 low at each clk0 edge, so the data were right.

## Attempts

All on scratch copies of commit 056ad80, with `signoff sim signoff/donq.toml iq_check --corner slow --at temp=-40 --samples 8 -j 1`, extracted core, about 150 s of CPU for the nine runs. "Reads" counts the nominal part and the eight samples that read I ahead in both checks. An attempt that holds the trims at another code stands for an I-lead check read after the duty trim, which was the third place the issue named.

| Attempt | Change | Reads | What was left |
|---|---|---|---|
| 1 | All trims at code 63 | 5 of 9 | The nominal part read Q ahead from the reset memory above. clk0 of sample 7 had no edge in band 0, and clk90 of samples 1, 3 and 6 was high 63 to 69 % of the cycle there |
| 2 | An equalising PMOS between rn and rp in iq_flop, gated by clk, at code 48 | 2 of 9 | Short clk0 high times as before, and the three phases without edges |
| 2, at code 63 | The same with all trims at 63 | 5 of 9 | The nominal part now read I ahead. In sample 1 clk90 was high 66 % of the cycle and never fell below 0.24 V, so rn and rp both sank to about 0.9 V and neither side won. clk0 of sample 7 still had no edge |
| 3 | lvt NMOS in the converters' input inverters and replica (crossing-cml2cmos.md, its attempt 1), at code 48 | 6 of 9 | Every phase had edges, high 38.9 to 55.4 % of the cycle. Samples 3, 5 and 6 read Q ahead in both checks, with clk0 high 51.0 to 51.6 % of the cycle in band 8, where the nominal part had 48.5 % |
| 4 | Attempts 2 and 3 together, at code 48 | 9 of 9 | Every phase high 38.8 to 55.3 % of the cycle |

No hold code serves every sample with the standard converters (attempts 1 and 2), and the lvt converters alone leave the flop's reset memory (attempt 3). Attempt 4 was kept.

## Operating point

The lvt converters stalled the qbuf bench at fast again, as in crossing-cml2cmos.md: in the first sign-off run with them (scratch clone, `signoff run -j 7`), five of the eight samples at fast failed source stepping (singular matrix at xvco.xcore.x33.p2) and sat in ngspice's transient operating point for over 12 CPU-minutes before the run was stopped. A copy of sample 3's deck with `.ic` on pa and pb of each of the six converters (pa at vdd, pb at 0) completed source stepping at every operating point and finished in 45 s. At DC the input inverters rest at their trip points and the keeper makes pa and pb a latch (cml2cmos-dc-latch.md), so every deck that holds converters now starts that latch with `.ic`: cml2cmos, cml_buf, duty, iq, iq_check, qbuf and tloop, and the model bench's whole-IP and divider decks. The duty bench's decision runs include the saved node voltages after the deck, so that ngspice takes the saved values over the deck's own `.ic` lines.

## Fix

- cml2cmos: xinan, xinbn and xrepn are nfet_01v8_lvt, same sizes.
- iq_flop: xeq, a minimum PMOS (0.42 um) between rn and rp, on while clk is low. iq_dummy carries a copy, so the clock pins of the four phases stay alike. The attempts above used 0.84 um. In the iq_flop bench at slow that took the decision time from 123 to 140 ps and split the sampling points found from q low and q high to +16.9 and -11.8 ps (+9.2 and +6.2 ps before). At 0.42 um they read 135 ps and +14.0 and -6.8 ps, and the iq_check bench at slow moved to -40 C with the eight samples read I ahead in all nine runs at code 48 and at code 63.
- Every deck with converters pins each keeper latch with `.ic`, as above.
- iq_check_lead_cold_mismatch now reads read_min, which is 1 only where the flop reads I ahead and every phase has five rising edges in both checks, so a sample with a stopped phase counts as a miss.

## Runs after the fix

All on commit db4ddda, each `signoff sim` with one thread and its own folder, the records written from the run folders.

| Run | Result |
|---|---|
| iq_check with the eight samples at tt, slow, fast and the four crossings, each at its own temperature (runs/iq_check.samples.txt) | I ahead in both checks with every phase running, in all 63 runs; each phase high 38.9 to 58.1 % of the cycle |
| iq_check at slow moved to -40 C with the eight samples (runs/iq_check.slow_cold.txt) | read_min 1 in every sample, iq_check_lead_cold_mismatch met |
| qbuf with the eight samples (runs/qbuf.*.txt) | quad_err 3.14, 3.89 and 2.42 degrees at tt, slow and fast, against 4.72, 6.04 and 3.13 before |
| duty with the eight samples (runs/duty.*.txt) | duty_trimmed 49.31 to 50.71 % |
| duty at ss, 1.71 V and -40 C, nominal (runs/duty.ss_cold.txt) | the four phases trimmed to 50.25 to 50.52 % at codes 59 to 61 |
| iq (runs/iq.*.txt) | wrong_order_starts 0 at tt, slow and fast |
| iq_flop (runs/iq_flop.*.txt) | decision time 101, 135 and 75 ps at tt, slow and fast, against 92, 123 and 72 ps before |
| loop (runs/loop.*.txt) | power 26.20 mW at tt, against 25.81 mW |

The cold start itself at ss, 1.71 V and -40 C was not simulated at transistor level; the logic bench runs the sequencer against a plant whose flop reads the order whenever the phases run.
