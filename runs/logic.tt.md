# logic bench

The logic testbench runs the RTL of rtl/ against the behavioural plant of benches/logic/plant.sv, so every figure here is tagged model. The bench has no corners, and signoff files it under tt.

## Run

Run from /work/main on 2026-12-21 with vctrl_check reading the monitor two cycles after mon_clk rises:

    signoff sim signoff/donq.toml logic --corner tt -j 1

| Item | Value |
|---|---|
| Wall time | 99.4 s |
| CPU time | 99.3 s user and 0.3 s system, one process at a time (the bench's own cpu_s printed 97.7) |
| Tools | Icarus Verilog 13.0, Verilator 5.046 |
| Folder | build/signoff/donq.sim.logic/spec/logic/tt |
| Band tables | tests/cases/bands_*.csv, made from runs/vco.*.txt |

Other simulations shared the machine during the run, so the times can move by about 10 s.

## Figures (model)

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | 0 (logic_bench) |
| unknown_outputs | 0 | 0 (logic_reset) |
| checks | 2295 | |
| cold_start_max_us | 24.593 | 40 |
| loss_cycles_max | 883 | 1300 |
| cpu_s | 97.7 | |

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
| search misled by -4 to 4 bands | band steps 2, 2, 2, 1, 1, 2, 2, 2 as the reference model gave; -4, -3, 3 and 4 end in cal_fail after 781 cycles |

The other cases of doc/logic.rst passed every check, and every mon_clk pulse was exactly three cycles long. The same cases, run on the one-cycle read with the earlier testbench, gave the same results, except that the misled searches ended 3 cycles earlier (778 cycles), one cycle for each check. With the one-cycle read, the present testbench fails its pulse-length check (mon_clk high for 2 cycles in a check).

## Lint and synthesis

`verilator --lint-only -Wall --top-module donq_ctrl rtl/*.sv` reports nothing, and no waiver is used. `yosys -p "read_slang rtl/*.sv; synth -top donq_ctrl; stat"` (Yosys 0.69) reports 1515 cells, of which 271 are flip-flops (152 $_DFFE_PN0P_, 6 $_DFFE_PN1P_, 109 $_DFF_PN0_, 4 $_DFF_PN1_). These are yosys's generic cells, not sky130hd cells. The one-cycle read gave 1516 cells and 270 flip-flops with the same command.

## Planted fault

This run is from before the two-cycle read and was not repeated. tests/faults/band_sign.patch was applied to a scratch copy of the project (build/work/logic/fault/proj) and the same command run there: failures = 255, unknown_outputs = 0, logic_bench missed, 92.8 s of CPU (1 min 33 s wall). `signoff run build/work/logic/faultonly.toml --only faults`, with a configuration holding the logic bench and the [[fault]] entry, passed its faults check in 151 s.
