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

Every figure below is from a run recorded in runs/. "Schematic" means the hand-written netlists with estimated wire loads and no layout. "Model" means the behavioural loop fitted at the corner (model/qvco.va with the measured band table, detector, pump and divider) with the logic of rtl/ run through Verilator. Nothing has been extracted yet. The sign-off run of CI on a clean clone is recorded in runs/signoff.ci.txt (worst value of every row, SIGNOFF OPEN) and runs/cpu.ci.txt (140.2 CPU-minutes of simulation, 38.2 minutes of wall time on 8 cores); its worst values agree with the table below.

| Figure (row) | tt | slow | fast | Limit | Run | Source |
|---|---|---|---|---|---|---|
| f_low_ghz (band_low) | 2.862 | 2.728 | 3.018 | at most 3.0496 | runs/vco.*.txt | schematic |
| f_high_ghz (band_high) | 3.485 | 3.340 | 3.628 | at least 3.20 | runs/vco.*.txt | schematic |
| overlap_min_frac (band_overlap) | 0.472 | 0.457 | 0.435 | at least 0.25 | runs/vco.*.txt | schematic |
| f_low_win_ghz, inside 0.55 to 1.15 V (win_low) | 2.871 | 2.739 | 3.028 | at most 3.0496 | runs/vco.*.txt | schematic |
| f_high_win_ghz, inside 0.55 to 1.15 V (win_high, win_high_layout) | 3.468 | 3.331 | 3.615 | at least 3.20, and 3.30 at slow | runs/vco.*.txt | schematic |
| win_overlap_min_frac (win_overlap) | 0.207 | 0.230 | 0.162 | at least 0.15 | runs/vco.*.txt | schematic |
| rising_bands (rising_bands) | 16 | 16 | 16 | 16 | runs/vco.*.txt | schematic |
| settle_rem_mhz (vco_settled) | 0.354 | 0.514 | 0.182 | at most 1 | runs/vco.*.txt | schematic |
| local Kvco at the acceptable lock points, MHz/V | 65.0 to 96.9 | 85.0 to 111.5 | 60.5 to 93.5 | | runs/model.*.txt | schematic |
| bw_mhz at every lock-point extreme (loop_bw) | 2.055 to 3.124 | 2.783 to 3.570 | 1.850 to 2.877 | 1.5 to 4.5 | runs/model.*.txt | model |
| peaking_db, worst (loop_peaking) | 0.939 | 0.685 | 1.342 | under 2 | runs/model.*.txt | model |
| lock_time_us, worst of 95.3 MHz, 100 MHz and a band boundary (lock_time) | 22.778 | 22.778 | 22.283 | at most 40 | runs/model.*.txt | model |
| lock_bit_early (lock_bit_first) | 0 | 0 | 0 | 0 | runs/model.*.txt | model |
| jitter_ps, 10 kHz to 40 MHz (jitter) | 0.323 | | | at most 1.5 (stretch 1.2) | runs/model.tt.txt | estimate from the schematic |
| settle_hold_cycles (lock_settle) | 104 | 134 | 70 | at least 30 | runs/loop.*.txt | model and schematic |
| tr_count_err (lock_tr_count) | 0 | 0 | 0 | 0 | runs/loop.*.txt | schematic |
| tr_phase_shrink_pct (lock_tr_sign) | 53.36 | 66.57 | 47.69 | at least 5 | runs/loop.*.txt | schematic |
| step_agree_err_pct (model_agree) | 2.57 | 3.33 | 0.39 | at most 20 | runs/loop.*.txt | model against schematic |
| power_mw, whole deck with the phase loads (power) | 25.82 | 20.63 | 32.46 | at most 50 | runs/loop.*.txt | schematic |
| hold_cycles, all-transistor loop at pump code 0 (lock_tt) | 72 | | | at least 30 | runs/tloop.tt.md | schematic |
| quad_err_deg, eight seeds (quad_err) | 4.35 | 5.22, missed | 3.37 | at most 5 (stretch 3) | runs/qbuf.*.txt | schematic |
| duty_trim_pct, eight seeds, four phases (duty_trimmed) | 49.64 to 50.64 | 49.35 to 50.47 | 49.71 to 50.62 | 49 to 51 | runs/duty.*.txt | schematic |
| duty_raw_pct (duty_untrimmed, printed) | 47.41 to 52.24 | 40.80 to 51.31 | 48.58 to 51.49 | | runs/duty.*.txt | schematic |
| wrong_order_starts (iq_order) | 0 | 0 | 0 | 0 | runs/iq.*.txt | schematic |
| ref_spur_dbc (spur) | -89.4 | -87.7 | -90.3 | at most -42 | runs/spur.*.txt | schematic |
| static phase offset | 2.4 ps | 2.7 ps | 4.6 ps | 12 ps budget | runs/spur.*.txt | schematic |
| logic testbench failures, unknown outputs after reset (logic_bench, logic_reset) | 0, 0 | | | 0, 0 | runs/logic.tt.md | model |
| pump up/down mismatch, worst code and output level (cp_match) | 1.01 % | 1.24 % | 1.30 % | at most 3 % | runs/cp.*.txt | schematic |
| duty comparator offset, mean plus and minus 3 sigma of eight seeds (duty_comparator_offset) | -4.93 to 4.66 mV | | | within 6.3 mV | runs/strongarm.tt.txt | schematic |

The jitter estimate splits into 0.200 ps from the VCO, 0.057 ps from the varactor bias, 0.188 ps from the pump and filter and 0.158 ps from the reference (runs/model.tt.txt); `make noise` draws the same budget by source.

![Tuning curves of the 16 bands at tt, from the vco bench (schematic, runs/vco.tt.txt)](doc/tuning_curves.png)

![Lock transient of the all-transistor loop at tt, from the tloop bench (schematic, runs/tloop.tt.md)](doc/lock_transient.png)

![Phase noise by source at tt, from make noise (estimate from the schematic, runs/noise.tt.txt)](doc/phase_noise.png)

The first two plots are drawn by tools/plots.py (`make plots`), the third by tools/noise.py.

## Using it

The project needs ngspice 45, OpenVAF, Verilator 5, Icarus Verilog, Magic 8.3 with the kit's sky130A technology, KLayout's Python module for the layout plot, a C++ compiler, Python 3.11 or newer with venv, GNU make and GNU time, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make check` | builds the model, the logic's co-simulation library and the layout, runs the Python tests, prints signoff/pending and runs `signoff run` on signoff/donq.toml and signoff/qvco_core.toml |
| `make layout` | draws qvco_core with layout/qvco_core.tcl in Magic, extracts it (capacitance only) and merges its fingers into build/layout/qvco_core.sim.spice, the netlist every bench holding the core simulates |
| `make layout-png` | doc/layout.png from the GDS, with KLayout |
| `make datasheet` | doc/datasheet.md from the last sign-off runs of signoff/donq.toml and signoff/qvco_core.toml, recorded in runs/signoff.ci.txt |
| `make bench BLOCK=vco CORNER=ss` | one bench at one corner; each figure is tagged schematic, extracted or model and recorded in runs/ |
| `make model CORNER=ff` | the model bench at one corner: fit, bandwidth and peaking at every lock point, cold starts, jitter at tt |
| `make loop` | the all-transistor loop at typical, with its lock figures |
| `make logic` | the logic testbench and the reset test |
| `make noise` | the jitter budget alone, and doc/phase_noise.png |
| `make bands` | the logic testbench's band tables, from runs/vco.*.txt |
| `make swaps` | the first loop's behavioural loop with blocks swapped to transistors one at a time (not part of CI) |
| `make test` | the Python tests only |

`make check` is the test command; `.ci/run` installs what it needs, calls it, and prints the CPU time of every bench and the total at the end of its log.

## Status

Every leaf block is hand-written transistors, the logic is synthesisable SystemVerilog, and the loop is judged at tt, slow and fast by the fitted model, the transistor loop bench and the block benches. `signoff run signoff/donq.toml` ends with SIGNOFF OPEN, which is not a sign-off.

- Missed: quad_err at slow, 5.22 degrees in one of 32 cases, from device mismatch in the converters (doc/notes/qbuf-converter-mismatch.md). A converter with twice the input devices met it in scratch runs but stopped the operating point of several decks at fast (doc/notes/cml2cmos-widened-operating-point.md). quad_err_stretch is missed at every corner.
- Not built: the drawn core and its extraction, the logic through the stock flow (the flow rows), the datasheet, and the corner crossings.
- Known weaknesses, each on the pending list: vctrl_ref's window scales with vdd, the divider runs free from start-up, C2 is 1.4 to 1.8 pF with the varactor load against 0.9 pF planned, the converters' trim step is 0.40 % at slow, and tloop holds 875 kit devices.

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
| tools/ | bench runner, plots, noise budget, loop table, device count, CPU report, finger merge, layout plot and balance, datasheet |
| tests/ | pytest tests; tests/cases/ holds the inputs the project wrote, tests/faults/ the planted bugs |
| signoff/ | the sign-off configurations (donq and the drawn core qvco_core), the locked limits, the core's own limits and the pending list |
| runs/ | the record of each run: command, time and figures |
| doc/ | the design review table, the logic, the design notes and the plots |
