# donq

donq is a 3.2 GHz four-phase clock PLL for the quarter-rate transmitter of a 12.8 Gb/s serial link, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. It is an integer-N charge-pump PLL (N = 32, reference 95.3 to 100 MHz) built around a superharmonic-coupled quadrature LC VCO: the tail nodes of the two cross-coupled tanks are tied through a coupled coil pair that resonates at twice the output frequency, so the second harmonics run in anti-phase and the outputs in quadrature ("A Low-Phase-Noise 5-GHz CMOS Quadrature VCO Using Superharmonic Coupling", sections II and V). Small directivity devices put I ahead of Q.

```
 ref_in -> refbuf -> pfd -> cp -> lpf ------------------- vctrl ---------+
                      ^       ^ cpsel (by band)    vctrl_ref: hold 0.85 V, |
                      |                            monitor 0.55 / 1.15 V   v
 fb_clk <- div8_static <- div4_tspc <- cml2cmos (div)   <- cml_buf <- QVCO I tank
                                       cml2cmos (dummy) <- cml_buf <- QVCO Q tank
                                                          tails tied by the coupled coil pair
 I buffer -> cml2cmos x2 -> clk0, clk180 -> serializer loads, duty_det + strongarm each
 Q buffer -> cml2cmos x2 -> clk90, clk270 -> serializer loads, duty_det + strongarm each
 clk0 samples clk270 against clk90 -> iq_flop -> iq_lead (1 = I leads)
```

## Results

Every figure below is from a run recorded in runs/. "Extracted" means that the bench held the drawn oscillator core as extracted by Magic (capacitance only, layout/qvco_core.tcl), with the other blocks as hand-written netlists with estimated wire loads. "Schematic" means hand-written netlists only. "Model" means the behavioural loop fitted at the corner (model/qvco.va with the measured band table, detector, pump and divider) with the logic of rtl/ run through Verilator. The table's figures come from `signoff run --release` of both configurations on a clean clone of commit 77710b4 (runs/signoff.release.record.txt), except those of the benches that hold the converters or iq_flop, which changed with the converters' lvt input NMOS and iq_flop's equaliser: the loop bench's rows, quad_err, the duty rows, iq_order and the I-lead check come from runs of commit db4ddda (runs/loop.*.txt, runs/qbuf.*.txt, runs/duty.*.txt, runs/iq.*.txt, runs/iq_check.*.txt). For those rows the column "before extraction" still holds the earlier converters and flop. The CI run of commit a120812 (runs/signoff.ci.txt, every item, and runs/cpu.ci.txt), on a clean clone with an empty HOME under `taskset -c 0,1`, passed in 93 min 13 s with 175.5 CPU-minutes of simulation and 7.1 of the flow. Its worst values are those of the runs of db4ddda for the loop bench's rows, quad_err, duty_trimmed, iq_order and the I-lead check, and those of the release run for the other rows except the flow's slack and loop_peaking at fast (1.279 dB against 1.278); it gave hold_cycles (lock_tt) 43. The column "before extraction" gives the same figure on the schematic core, from the CI run of commit 7044ad1 (runs/signoff.schematic.csv).

| Figure (row) | tt | slow | fast | Before extraction, tt / slow / fast | Limit | Run | Source |
|---|---|---|---|---|---|---|---|
| f_low_ghz (band_low) | 2.854 | 2.718 | 3.020 | 2.862 / 2.728 / 3.018 | at most 3.0496 | runs/vco.*.txt | extracted |
| f_high_ghz (band_high) | 3.376 | 3.226 | 3.524 | 3.485 / 3.340 / 3.628 | at least 3.20 | runs/vco.*.txt | extracted |
| overlap_min_frac (band_overlap) | 0.474 | 0.414 | 0.388 | 0.472 / 0.457 / 0.435 | at least 0.25 | runs/vco.*.txt | extracted |
| f_low_win_ghz, inside 0.55 to 1.15 V (win_low) | 2.861 | 2.727 | 3.028 | 2.871 / 2.739 / 3.028 | at most 3.0496 | runs/vco.*.txt | extracted |
| f_high_win_ghz, inside 0.55 to 1.15 V (win_high, win_high_layout) | 3.362 | 3.219, win_high_layout missed | 3.515 | 3.468 / 3.331 / 3.615 | at least 3.20, and 3.30 at slow | runs/vco.*.txt | extracted |
| win_overlap_min_frac (win_overlap) | 0.218 | 0.172 | 0.098, missed | 0.207 / 0.230 / 0.162 | at least 0.15 | runs/vco.*.txt | extracted |
| rising_bands (rising_bands) | 16 | 16 | 16 | 16 / 16 / 16 | 16 | runs/vco.*.txt | extracted |
| settle_rem_mhz (vco_settled) | 0.547 | 0.611 | 0.703 | 0.354 / 0.514 / 0.182 | at most 1 | runs/vco.*.txt | extracted |
| coverage_margin_mhz, the core alone (core_coverage, signoff/qvco_core.toml) | 162.0 | 18.6 | 21.9 | 178.7 / 131.0 / 21.4 | at least 0 | runs/core.*.txt | extracted |
| local Kvco over all bands and the window, MHz/V | 52.6 to 97.1 | 48.5 to 97.0 | 41.7 to 90.7 | 61.5 to 112.7 / 62.9 to 119.7 / 60.7 to 122.3 | | runs/vco.*.txt | extracted |
| bw_mhz at every lock-point extreme (loop_bw) | 2.106 to 4.004 | 2.301 to 3.164 | 2.204 to 3.627 | 2.055 to 3.124 / 2.783 to 3.570 / 1.850 to 2.877 | 1.5 to 4.5 | runs/signoff.release.record.txt | model fitted to the extracted core |
| peaking_db, worst (loop_peaking) | 0.999 | 0.728 | 1.278 | 0.939 / 0.685 / 1.342 | under 2 | runs/signoff.release.record.txt | model |
| lock_time_us, worst of 95.3 MHz, 100 MHz and a band boundary (lock_time) | 22.789 | 22.789 | 22.202 | 22.778 / 22.778 / 22.283 | at most 40 | runs/signoff.release.record.txt | model |
| lock_bit_early (lock_bit_first) | 0 | 0 | 0 | 0 / 0 / 0 | 0 | runs/signoff.release.record.txt | model |
| jitter_ps, 10 kHz to 40 MHz (jitter) | 0.906 | | | 0.323 | at most 1.5 (stretch 1.2) | runs/signoff.release.record.txt | estimate from the extracted core |
| settle_hold_cycles (lock_settle) | 105 | 132 | 116 | 104 / 134 / 70 | at least 30 | runs/loop.*.txt | model and extracted |
| tr_count_err (lock_tr_count) | 0 | 0 | 0 | 0 / 0 / 0 | 0 | runs/loop.*.txt | extracted |
| tr_phase_shrink_pct (lock_tr_sign) | 47.65 | 59.76 | 69.87 | 53.36 / 66.57 / 47.69 | at least 5 | runs/loop.*.txt | extracted |
| step_agree_err_pct (model_agree) | 4.42 | 0.48 | 4.00 | 2.57 / 3.33 / 0.39 | at most 20 | runs/loop.*.txt | model against extracted |
| power_mw, whole deck with the phase loads (power) | 26.20 | 20.92 | 33.46 | 25.82 / 20.63 / 32.46 | at most 50 | runs/loop.*.txt | extracted |
| hold_cycles, all-transistor loop at 96 MHz in band 8, 0.85 us run (lock_tt) | 43 | | | 72 (97.5 MHz, band 8) | at least 30 | runs/signoff.ci.txt | extracted |
| quad_err_deg, eight seeds (quad_err) | 3.14 | 3.89 | 2.42 | 4.35 / 5.22 / 3.37 | at most 5 (stretch 3) | runs/qbuf.*.txt | extracted |
| duty_trim_pct, eight seeds, four phases (duty_trimmed) | 49.61 to 50.50 | 49.31 to 50.60 | 49.71 to 50.71 | 49.64 to 50.64 / 49.35 to 50.47 / 49.71 to 50.62 | 49 to 51 | runs/duty.*.txt | extracted |
| duty_raw_pct (duty_untrimmed, printed) | 48.51 to 52.18 | 44.16 to 51.32 | 49.45 to 51.76 | 47.41 to 52.24 / 40.80 to 51.31 / 48.58 to 51.48 | | runs/duty.*.txt | extracted |
| wrong_order_starts, converters at code 48 (iq_order) | 0 | 0 | 0 | 0 / 0 / 0, at code 32 | 0 | runs/iq.*.txt | extracted |
| edges_min, fewest rising edges of a phase in the I-lead check at the logic's band and codes, slow also at -40 C (iq_check_edges, iq_check_edges_cold) | 6 | 5, and 6 at -40 C | 6 | | at least 5 | runs/iq_check.*.txt | extracted |
| lead_min, iq_flop reading from a Q-leads start in the same runs (iq_check_lead, iq_check_lead_cold) | 1 | 1, and 1 at -40 C | 1 | | at least 1 | runs/iq_check.*.txt | extracted |
| read_min at slow moved to -40 C, eight mismatch samples: I ahead in both checks with every phase running (iq_check_lead_cold_mismatch) | | 1 in every sample | | | at least 1 | runs/iq_check.slow_cold.txt | extracted |
| ref_spur_dbc (spur) | -91.4 | -89.9 | -93.8 | -89.4 / -87.7 / -90.3 | at most -42 | runs/signoff.release.record.txt | extracted |
| logic testbench failures, unknown outputs after reset (logic_bench, logic_reset) | 0, 0 | | | 0, 0 | 0, 0 | runs/signoff.release.record.txt | model |
| pump up/down mismatch, worst code and output level (cp_match) | 1.01 % | 1.24 % | 1.30 % | same | at most 3 % | runs/cp.*.txt | schematic |
| duty comparator offset, mean plus and minus 3 sigma of eight seeds (duty_comparator_offset) | -4.93 to 4.66 mV | | | same | within 6.3 mV | runs/strongarm.tt.txt | schematic |

The drawn core is 140.4 by 170.7 um (23966 um2) and carries 981 fF of wiring capacitance, of which 62 to 69 fF sits on each tank node; I and Q differ by 0.16 fF on ip against qp and 0.28 fF on in against qn (runs/layout.qvco_core.md). The wiring lowered the window's top by about 10 % and its bottom by 5 %, against the 1 to 3 % planned, so the fixed tank capacitor went from 132 to 95 fF and the lower bank bits were enlarged (doc/notes/qvco_core-extracted-recentre.md). The VCO share of the jitter estimate rose from 0.200 to 0.873 ps. The extracted core's bias resistors simulate with the kit's fixed-width res_high_po_0p35 model, which has thermal noise, while the schematic's generic res_high_po model is noiseless; that is the likely cause, but no run has swapped the model to show it (doc/design_review.rst).

![Layout of qvco_core, drawn by tools/layout_png.py from the GDS of make layout](doc/layout.png)

The jitter estimate splits into 0.873 ps from the VCO, 0.056 ps from the varactor bias, 0.180 ps from the pump and filter and 0.155 ps from the reference (the model bench at tt in the release run of 77710b4, on the extracted core; runs/signoff.release.record.txt holds the total); `make noise` draws the budget by source.

![Tuning curves of the 16 bands at tt, from the vco bench (schematic, before extraction; not redrawn for the extracted core)](doc/tuning_curves.png)

![Lock transient of the all-transistor loop at tt, from the tloop bench (schematic, before extraction; not redrawn)](doc/lock_transient.png)

![Phase noise by source at tt, from make noise (estimate from the schematic, before extraction; not redrawn)](doc/phase_noise.png)

The first two plots are drawn by tools/plots.py (`make plots`), the third by tools/noise.py.

### Logic through the stock flow

`make flow` (flow/run.sh) takes rtl/ through the stock OpenROAD flow on sky130hd with ref_clk at 100 MHz, fb_clk at 120 MHz, a 5 % derate early and late, and the flow repairing at slow and fast. Each corner is then timed alone in OpenSTA on the routed database with the flow's OpenRCX parasitics, the only extraction rules of the platform. Slow is ss at 100 C and 1.60 V, because the installed Liberty has no 125 C view. Yosys maps the logic to 1357 cells of 14186 um2, of which 271 are registers, and the routed block fills a die 198.2 um square at 40 % utilisation. The figures below come from the flow bench of the CI run above (`flow/run.sh 1`, 6.0 CPU-minutes on one thread), and `make flow` runs the same script on two threads.

| Figure (row) | Value | Limit |
|---|---|---|
| route_violations (flow_drc) | 0 | 0 |
| antenna_violations (flow_antenna) | 0 | 0 |
| setup_slack_slow_ns (flow_setup_slow) | 0.689 | at least 0 |
| hold_slack_slow_ns (flow_hold_slow) | 0.311 | at least 0 |
| setup_slack_fast_ns (flow_setup_fast) | 3.815 | at least 0 |
| hold_slack_fast_ns (flow_hold_fast) | 0.159 | at least 0 |

The worst setup path at slow runs from the synchronised feedback count into lock_detect's expected count.

## Quick start

```
make loop     # the all-transistor loop at tt: builds the model, the logic and the core, then locks
make check    # every test and `signoff run` on both configurations, as CI runs it
```

## Using it

The project needs ngspice 45, OpenVAF, Verilator 5, Icarus Verilog, Magic 8.3 with the kit's sky130A technology, KLayout with its Python module, Yosys, OpenROAD and OpenROAD-flow-scripts (at $FLOW_HOME) for the logic's flow, a C++ compiler, Python 3.11 or newer with venv, GNU make and GNU time, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make check` | builds the model, the logic's co-simulation library and the layout, runs the Python tests, prints signoff/pending and runs `signoff run` on signoff/donq.toml and signoff/qvco_core.toml |
| `make layout` | draws qvco_core with layout/qvco_core.tcl in Magic, extracts it (capacitance only) and merges its fingers into build/layout/qvco_core.sim.spice, the netlist every bench holding the core simulates |
| `make layout-png` | doc/layout.png from the GDS, with KLayout |
| `make datasheet` | doc/datasheet.md from the last sign-off runs of signoff/donq.toml and signoff/qvco_core.toml, recorded in runs/signoff.ci.txt, with the misses at crossings from signoff/pending and runs/crossings.md |
| `make bench BLOCK=vco CORNER=ss` | one bench at one corner; each figure is tagged schematic, extracted or model and recorded in runs/ |
| `make model CORNER=ff` | the model bench at one corner: fit, bandwidth and peaking at every lock point, cold starts, jitter at tt |
| `make loop` | the all-transistor loop at typical, with its lock figures |
| `make logic` | the logic testbench and the reset test |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, with its violations and the slack at slow and fast |
| `make crossings` | every block's own bench at the four corner crossings, recorded in runs/crossings.md (not part of CI) |
| `make noise` | the jitter budget alone, and doc/phase_noise.png |
| `make bands` | the logic testbench's band tables, from runs/vco.*.txt |
| `make swaps` | the first loop's behavioural loop with blocks swapped to transistors one at a time (not part of CI) |
| `make test` | the Python tests only |

`make check` is the test command; `.ci/run` installs what it needs, calls it, and prints the CPU time of every bench and the total at the end of its log.

## Status

Every leaf block is hand-written transistors, the logic is synthesisable SystemVerilog, and the loop is judged at tt, slow and fast by the fitted model, the transistor loop bench and the block benches. The oscillator core is drawn and every bench that holds it simulates its extraction. `signoff run signoff/qvco_core.toml` ends with SIGNOFF OPEN. `signoff run signoff/donq.toml` ends with SIGNOFF OPEN, every row that fails being on the pending list. The last release run (77710b4, runs/signoff.release.txt) ended with SIGNOFF FAIL for both configurations, since a release lets no pending row stand: quad_err, a locked row, was then missed at slow, and win_overlap and win_high_layout carry no out_of_reach records. quad_err now holds, and the two window rows still stand on the pending list, so a release run still fails. The last CI run (a120812) used 175.5 CPU-minutes of simulation against the budget of 240, and took 93 minutes on two cores, over the 30 minutes that CI aims at (doc/design_review.rst, CI run time).

- quad_err holds at every corner with the eight mismatch samples: 3.14, 3.89 and 2.42 degrees at tt, slow and fast (runs/qbuf.*.txt), since the converters' input NMOS are lvt (doc/notes/iq-check-cold-mismatch.md). quad_err_stretch (3 degrees) is missed at tt and slow.
- Missed on the extracted core: win_overlap at fast (0.098 against 0.15, after three attempts) and win_high_layout at slow (3.219 GHz against the 3.30 GHz that budgeted the schematic for the wiring). band_overlap, band_low, band_high, win_low and win_high hold at every corner.
- Corner crossings (runs/crossings.md, schematic except the core, not part of CI): at ss, 1.71 V and -40 C the divider stopped, the detector did not re-arm, the converters can't trim the duty to 50 % and the low vctrl monitor was read before it had decided. The divider's master keepers are now clocked and the detector's arming keepers let go while their input is low, so both hold at every crossing, and the rows div8_first_period_cold, pfd_rearm_cold and monitor_decision judge the slow corner at -40 C in CI. The converters' input NMOS are now lvt, with each converter's keeper latch started by `.ic` in every deck, so at ss, 1.71 V and -40 C they keep their edges at every code and the duty bench trims the four phases to 50.25 to 50.52 % (runs/duty.ss_cold.txt; doc/notes/crossing-cml2cmos.md). Every block holds its rows at the other three crossings.
- The I-lead checks of a first calibration run with the trims at code 48, where each phase is high 38.9 to 58.1 % of the cycle at every corner and crossing. With the eight mismatch samples at every corner and crossing iq_flop reads I ahead in both checks, with every phase running (runs/iq_check.samples.txt). Before the converters' lvt input NMOS and iq_flop's equaliser, a part at ss, 1.71 V and -40 C misread in 7 of 8 samples and ended its cold start in cal_fail (doc/notes/iq-check-cold-mismatch.md).
- win_overlap and win_high_layout are on the pending list as out of reach, each with three recorded attempts and its best figure.
- signoff/qvco_core.toml ends with SIGNOFF OPEN: DRC is open on one rule, licon.16, which Magic's full rules mark on every varactor gate and on a lone varactor from the kit's own generator too. The KLayout deck is clean, and LVS, PEX, core_coverage and the gate_contact fault pass.
- Known weaknesses, each in doc/design_review.rst with its reason and run: the divider runs free from start-up, C2 is 1.4 to 1.8 pF with the varactor load against 0.9 pF planned, the converters' trim step is 0.29 % at slow, tloop holds 875 kit devices, and the generic res_high_po model is noiseless. vctrl_ref's window scales with vdd, so the rows win_low_accepted and win_high_accepted judge coverage inside the window that the logic accepts at each corner.

signoff/pending lists every open item with its reason, and doc/design_review.rst keeps the review table. The design notes in doc/notes/ record each failure met and its fix. doc/logic.rst describes the logic.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlists/ | one hand-written SPICE subcircuit per leaf block, plus the oscillator level (qvco.spice) and the top level (donq.spice) |
| rtl/ | the calibration and lock logic, one SystemVerilog module a file, top donq_ctrl |
| benches/ | plain ngspice decks, one per block, the sign-off benches, and the command benches (model.py, duty.py, spur.py, logic/) |
| model/ | the phase-domain Verilog-A oscillator, the behavioural detector and pump, and the logic's co-simulation wrapper (model/cosim/) |
| donq/ | Python: waveform reading, measurement, the loop equations, the fit, the cold start and the noise budget |
| layout/ | the Magic script that draws and extracts qvco_core |
| flow/ | the script, configuration and constraints that take rtl/ through the stock OpenROAD flow |
| crossings/ | the configurations and runner for the corner crossings, outside signoff/ so that CI does not run them |
| tools/ | bench runner, run folders and their records (run_record.py), plots, noise budget, loop table, device count, CPU report, finger merge, layout plot and balance, datasheet |
| tests/ | pytest tests; tests/cases/ holds the inputs the project wrote, tests/faults/ the planted bugs |
| signoff/ | the sign-off configurations (donq and the drawn core qvco_core), the locked limits, the core's own limits and the pending list |
| runs/ | the record of each run: command, time and figures |
| doc/ | the design review table, the logic, the design notes and the plots |
