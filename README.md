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

Every figure below is from a run recorded in runs/. "Schematic" means the hand-written netlists with estimated wire loads and no layout; "model" means the behavioural loop (model/qvco.va and the behavioural detector and pump); nothing has been extracted yet.

| Figure | tt | slow | fast | Limit | Run | Source |
|---|---|---|---|---|---|---|
| f_low_ghz (band_low) | 2.885 | 2.762 | 2.990 | at most 3.0496 | runs/vco.tt.md; runs/signoff.ci.txt for slow and fast | schematic |
| f_high_ghz (band_high) | 3.374 | 3.207 | 3.616 | at least 3.20 | runs/vco.tt.md; runs/signoff.ci.txt for slow and fast | schematic |
| overlap_min_frac (band_overlap) | 0.327 | 0.431 | -0.127, missed | at least 0.25 | runs/vco.tt.md; runs/signoff.ci.txt for slow and fast | schematic |
| hold_cycles (lock_tt), all-transistor loop | 41 | | | at least 30 | runs/tloop.tt.md | schematic |
| held phase error at the PFD, mean of the held cycles | 2.4 ps | | | within 25 ps each cycle | runs/tloop.tt.md | schematic |
| supply power in lock, all-transistor loop | 24.3 mW | | | at most 50 (power row, judged later by the loop bench) | runs/tloop.tt.md | schematic |
| hold_cycles, behavioural loop | 92 | | | | runs/bloop.tt.txt | model |
| hold_cycles, pfd, cp, divider swapped in one at a time | 63, 86, 85 | | | | runs/swap_{pfd,cp,div}.tt.txt | model and schematic |
| local Kvco over all bands, 0.55 to 1.15 V | 32.9 to 126.9 MHz/V | | | 55 to 120 MHz/V planned | runs/vco.tt.txt | schematic |
| static phase offset, pfd and cp, out at 0.55 / 0.85 / 1.15 V | -3.9 / +1.8 / +3.1 ps | -5.1 / +0.3 / +5.5 ps | | 12 ps budget | runs/pfd.tt.md | schematic |
| pfd reset pulse | 104 ps | 134 ps | | 150 ps or less | runs/pfd.tt.md | schematic |
| pump up/down mismatch, 0.55 to 1.15 V, all codes | 1.49 % | 3.59 % at code 3 | | 3 % | runs/cp.tt.md | schematic |
| duty trim step, cml2cmos | 0.158 % | | | 0.2 % or less | runs/cml2cmos.tt.md | schematic |
| duty detector ripple at the decision | 0.355 mV | | | 0.9 mV | runs/duty_det.tt.md | schematic |
| iq_flop: q with I ahead / Q ahead | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | runs/iq_flop.{tt,slow,fast} | schematic |
| iq_flop aperture | 3.7 ps | 8.9 ps | | 20 ps | runs/iq_flop.tt.md, runs/iq_flop.slow.txt | schematic |
| vctrl ripple in lock, monitor clocked / held low | 44.3 mV / 0.0001 mV | 41.9 / 0.005 mV | 48.3 / 0 mV | held low: 1 mV | runs/mon_kick.{tt,slow,fast}.txt | schematic |

The loop bandwidth and peaking, lock time, jitter, spur, quadrature error, trimmed duty, I/Q order and the power row wait for benches that are not built yet.

![Tuning curves of the 16 bands at tt, from the vco bench (schematic)](doc/tuning_curves.png)

![Lock transient of the all-transistor loop at tt, from the tloop bench (schematic)](doc/lock_transient.png)

Both plots are drawn by tools/plots.py (`make plots`) from runs/vco.tt.txt and the last tloop run.


## Using it

The project needs ngspice 45, OpenVAF, Python 3.11 or newer with venv, GNU make, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make loop` | the all-transistor loop at typical (`CORNER=ss` or `ff` for the others), with its lock figures |
| `make check` | builds the model, runs the Python tests, prints signoff/pending and runs `signoff run signoff/donq.toml` |
| `make bench BLOCK=vco CORNER=ss` | one block bench at one corner; each figure is tagged schematic, extracted or model and recorded in runs/ |
| `make model` | the behavioural loop with the Verilog-A oscillator (not yet fitted to the benches) |
| `make swaps` | the loop with its blocks swapped from the model to transistors one at a time |
| `make test` | the Python tests only |

`make check` is the test command; `.ci/run` installs what it needs and calls it.

## Status

This is the first cut: every leaf block exists as hand-written transistors, and the whole loop locks on them at the typical corner. `signoff run signoff/donq.toml` ends with SIGNOFF OPEN, which is not a sign-off.

- Met: band_low and band_high at tt, slow and fast, band_overlap at tt and slow, lock_tt (41 held cycles against 30), and the project's own rows iq_flop_i_lead, iq_flop_q_lead and monitor_stopped at every corner.
- Missed: band_overlap at fast (-0.127). Most bands do not rise monotonically with vctrl at ff, 1.89 V and -40 C, and the cause is not found yet.
- Pending for want of a bench: loop_bw, loop_peaking, lock_time, jitter, spur, quad_err, duty_trimmed, iq_order, power, lock_settle, lock_tr_count, lock_tr_sign, model_agree, the logic rows and the flow rows. The logic, the fitted model, the noise budget, the layout and the flow are not built.
- Known weaknesses found on the way: local Kvco spans 32.9 to 126.9 MHz/V at tt, so bands 1 to 4 have no pump code that keeps the bandwidth inside 1.5 to 4.5 MHz (runs/loop_table.tt.txt), and the all-transistor deck is 705 devices and 30 to 33.5 minutes against 350 and 30 planned.

signoff/pending lists every open item with its reason, and doc/design_review.rst keeps the review table. The design notes in doc/notes/ record each failure met and its fix. The slow and fast vco figures in the table above come from the signoff run of CI on 2026-12-21, after the bias ladder change (runs/signoff.ci.txt); runs/vco.slow.md and runs/vco.fast.md hold the earlier runs with their band tables. In that CI run the whole of `.ci/run` took 30 min 56 s and tloop 30 min 23 s, the first 18 min of it beside the three vco corners.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlists/ | one hand-written SPICE subcircuit per leaf block, plus the oscillator level (qvco.spice) and the top level (donq.spice) |
| benches/ | plain ngspice decks, one per block, the vco and tloop sign-off benches, the behavioural and swap loops |
| model/ | the phase-domain Verilog-A oscillator and the behavioural detector and pump |
| donq/ | Python: waveform reading, measurement and the loop equations |
| tests/ | pytest tests; tests/cases/ holds the inputs the project wrote |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| runs/ | the record of each run: command, time and figures |
| doc/ | the design review table and the design notes |
