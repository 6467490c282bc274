# logic bench

The logic testbench runs the RTL of rtl/ against the behavioural plant of benches/logic/plant.sv, so every figure here is tagged model. The bench has no corners, and signoff files it under tt.

## Run

Run on 2026-12-22 on the tree of the commit that records this file, with the trims and their overrides reset to code 48, and the plant's converters without edges below a code and iq_flop without a reset above one:

    signoff sim signoff/donq.toml logic --corner tt -j 1 --out build/r/logic

| Item | Value |
|---|---|
| CPU time | the bench's own cpu_s printed 37.1 s, one process at a time |
| Tools | Icarus Verilog 13.0, Verilator 5.046 |
| Folder | build/r/logic/spec/logic/tt |
| Band tables | tests/cases/bands_*.csv, made from runs/vco.*.txt |

Other simulations shared the machine during the run, so the times can move by about 10 s.

## Figures (model)

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | 0 (logic_bench) |
| unknown_outputs | 0 | 0 (logic_reset) |
| checks | 2314 | |
| cold_start_max_us | 24.593 | 40 |
| loss_cycles_max | 883 | 1300 |
| cpu_s | 37.1 | |

## Sweeps (model)

Each sweep is 40 references from 95.3 to 100 MHz and four targets at band boundaries.

| Table | Locked | cal_fail | Locked after a band step | vctrl at lock (V) | Longest cold start (us) |
|---|---|---|---|---|---|
| tt | 44 | 0 | 0 | 0.645 to 1.140 | 22.80 |
| slow | 44 | 0 | 0 | 0.601 to 1.084 | 22.80 |
| fast | 44 | 0 | 0 | 0.571 to 1.126 | 22.77 |
| edge_k55 | 37 | 7 | 1 | 0.551 to 1.149 | 24.59 |
| edge_k120 | 41 | 3 | 0 | 0.550 to 1.150 | 22.80 |

Every cal_fail in the edge tables is a target that no band reaches inside 0.55 to 1.15 V, and each ended after two band steps, 2315 cycles after release (doc/notes/logic-window-gaps.md).

## Functional cases (model, tt table)

| Case | Result |
|---|---|
| reference 110 MHz, above every band | cal_fail after 4283 cycles |
| reference 85 MHz, below every band | cal_fail after 3464 cycles |
| fb_clk stuck low, stuck high | cal_fail after 4283 cycles each |
| fb_clk stops in the second search window | cal_fail after 3698 cycles, locked after a new start |
| fb_clk 0.3 % slow after lock at 95.3, 97.5, 100 MHz | loss of lock after 883, 740 and 875 cycles |
| the same at 97.5 MHz, restart on loss clear | no restart, lock declared three times in all (doc/notes/logic-lock-returns-without-restart.md) |
| 1 MHz slip | never locked, cal_fail after 2362 cycles |
| Q ahead for good | two quenches, cal_fail after 521 cycles |
| ss at -40 C: edges from code 44, flop reset up to code 52, flop powers up reading Q ahead | locked after 2170 cycles (22.28 us), no quench, trims 63 63 63 63 |
| search misled by -4 to 4 bands | band steps 2, 2, 2, 1, 1, 2, 2, 2 as the reference model gave; -4, -3, 3 and 4 end in cal_fail after 781 cycles |

The other cases of doc/logic.rst passed every check, and every mon_clk pulse was exactly three cycles long. TRIM0 to TRIM3 read 48 before the trim, and so did the overrides after reset with manual trim set.

The same testbench was run twice more on copies of the tree with other rtl/duty_sar.sv and rtl/regs.sv (`signoff sim ... logic --corner tt -j 1`, about 39 s of CPU each). With those of commit 1075164, whose trims and overrides reset to 0, and with both reset to 63, it gave failures = 10 each. In both the ss case read iq_lead 0 at every check, quenched twice and ended in cal_fail:

    FAIL ss at -40 C: edges from code 44, flop reset up to code 52, flop powers up reading Q ahead: no cal_done (cal_fail 1 after 521 cycles) (cycle 524)
    FAIL ss at -40 C: edges from code 44, flop reset up to code 52, flop powers up reading Q ahead: 2 quenches, none expected (cycle 524)

The other eight failures were the TRIM reads of 0 or 63 after reset, four in the registers case and four of the overrides.

The same cases, run on the one-cycle read with the earlier testbench, gave the same results, except that the misled searches ended 3 cycles earlier (778 cycles), one cycle for each check. With the one-cycle read, the present testbench fails its pulse-length check (mon_clk high for 2 cycles in a check).

## Lint and synthesis

`verilator --lint-only -Wall --top-module donq_ctrl rtl/*.sv` reports nothing, and no waiver is used. `yosys -p "read_slang rtl/*.sv; synth -top donq_ctrl; stat"` (Yosys 0.69) reports 1515 cells, of which 271 are flip-flops (136 $_DFFE_PN0P_, 22 $_DFFE_PN1P_, 109 $_DFF_PN0_, 4 $_DFF_PN1_). These are yosys's generic cells, not sky130hd cells. With the trims reset to 0 the same command gave the same counts, with 152 $_DFFE_PN0P_ and 6 $_DFFE_PN1P_.

## Planted fault

This run is from before the two-cycle read and was not repeated. tests/faults/band_sign.patch was applied to a scratch copy of the project (build/work/logic/fault/proj) and the same command run there: failures = 255, unknown_outputs = 0, logic_bench missed, 92.8 s of CPU (1 min 33 s wall). `signoff run build/work/logic/faultonly.toml --only faults`, with a configuration holding the logic bench and the [[fault]] entry, passed its faults check in 151 s.
