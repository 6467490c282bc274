# logic bench

The logic testbench runs the RTL of rtl/ against the behavioural plant of benches/logic/plant.sv, so every figure here is tagged model. The bench has no corners, and signoff files it under tt.

## Run

Run from /work/main on 2026-12-21 with a scratch configuration equal to signoff/donq.toml plus the [[bench]] entry of the logic:

    signoff sim build/work/logic/logic.toml logic --corner tt

| Item | Value |
|---|---|
| Wall time | 51.2 s |
| CPU time | 51.0 s user and 0.2 s system, one process at a time (the bench's own cpu_s printed 49.9) |
| Tools | Icarus Verilog 13.0, Verilator 5.046 |
| Folder | build/signoff/logic.sim.logic/spec/logic/tt |
| Band tables | tests/cases/bands_*.csv; slow and fast made from the band tables of runs/vco.slow.md and runs/vco.fast.md |

Other simulations shared the machine during the run. An earlier run of the same bench took 59.8 s, so the times can move by about 10 s.

## Figures (model)

The figures and tables below are from a rerun on the same date with the PUMP reset value at
8'b00_00_00_00 and the band tables remade from the final vco records (runs/vco.*.txt), run as
`build/venv/bin/python benches/logic/run.py` into build/work/logic/run (35.8 s of CPU).

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | 0 (logic_bench) |
| unknown_outputs | 0 | 0 (logic_reset) |
| checks | 2297 | |
| cold_start_max_us | 24.753 | 40 |
| loss_cycles_max | 985 | 1300 |
| cpu_s | 35.8 | |

## Sweeps (model)

Each sweep is 40 references from 95.3 to 100 MHz and four targets at band boundaries.

| Table | Locked | cal_fail | Locked after a band step | vctrl at lock (V) | Longest cold start (us) |
|---|---|---|---|---|---|
| tt | 44 | 0 | 1 | 0.604 to 1.104 | 24.54 |
| slow | 44 | 0 | 0 | 0.613 to 1.113 | 22.79 |
| fast | 44 | 0 | 1 | 0.595 to 1.073 | 24.75 |
| edge_k55 | 37 | 7 | 1 | 0.551 to 1.149 | 24.57 |
| edge_k120 | 41 | 3 | 0 | 0.550 to 1.150 | 22.79 |

Every cal_fail in the edge tables is a target that no band reaches inside 0.55 to 1.15 V, and each ended after two band steps, 2312 cycles after release (doc/notes/logic-window-gaps.md).

## Functional cases (model, tt table)

| Case | Result |
|---|---|
| reference 110 MHz, above every band | cal_fail after 1794 cycles |
| reference 85 MHz, below every band | cal_fail after 3464 cycles |
| fb_clk stuck low, stuck high | cal_fail after 4283 cycles each |
| fb_clk stops in the second search window | cal_fail after 3698 cycles, locked after a new start |
| fb_clk 0.3 % slow after lock at 95.3, 97.5, 100 MHz | loss of lock after 985, 865 and 706 cycles |
| the same at 97.5 MHz, restart on loss clear | no restart, lock declared three times in all (doc/notes/logic-lock-returns-without-restart.md) |
| 1 MHz slip | never locked, cal_fail after 2308 cycles |
| Q ahead for good | two quenches, cal_fail after 521 cycles |
| search misled by -4 to 4 bands | band steps 2, 2, 1, 0, 1, 2, 2, 2 as the reference model gave; -4, 3 and 4 end in cal_fail after 778 cycles |

The other cases of doc/logic.rst passed every check.

## Lint and synthesis

`verilator --lint-only -Wall --top-module donq_ctrl rtl/*.sv` reports nothing, and no waiver is used. `yosys -p "read_slang rtl/*.sv; synth -top donq_ctrl"` reports 1516 cells, of which 270 are flip-flops (150 $_DFFE_PN0P_, 8 $_DFFE_PN1P_, 108 $_DFF_PN0_, 4 $_DFF_PN1_), in 1.3 s. These are yosys's generic cells, not sky130hd cells.

## Planted fault

tests/faults/band_sign.patch was applied to a scratch copy of the project (build/work/logic/fault/proj) and the same command run there: failures = 255, unknown_outputs = 0, logic_bench missed, 92.8 s of CPU (1 min 33 s wall). `signoff run build/work/logic/faultonly.toml --only faults`, with a configuration holding the logic bench and the [[fault]] entry, passed its faults check in 151 s.
