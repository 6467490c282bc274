# Behavioural loop and swaps at tt

Each run below was made by `make swaps` (tools/swaps.py, which calls `signoff sim signoff/donq.toml BENCH --corner tt` through tools/bench.py) on 2026-12-20, after the pfd and div8_static fixes and the 160 uA tap ladder. The figures are in runs/bloop.tt.txt and runs/swap_{pfd,cp,div}.tt.txt. Every run starts in band 7 at vctrl 0.7845 V with the feedback 0.3 ns behind the reference at the detector, and lasts 1130 ns at a 6 ps maximum step.

| Bench | Oscillator and dividers | Detector | Pump and bias | Filter |
|---|---|---|---|---|
| bloop | model/qvco.va (OSDI), divide-by-32 inside the model | pfd_beh | cp_beh | lpf (kit parts) |
| swap_pfd | model | refbuf and pfd, transistors | cp_beh | lpf |
| swap_cp | model | refbuf and pfd | bias and cp, transistors | lpf |
| swap_div | model oscillator, div4_tspc and div8_static as transistors | refbuf and pfd | bias and cp | lpf |

| Bench | Source | hold_cycles | settle_ns | held_error_ps |
|---|---|---|---|---|
| bloop | model | 92 | 184.6 | -14.64 |
| swap_pfd | model and schematic | 63 | 451.3 | -19.42 |
| swap_cp | model and schematic | 86 | 215.4 | -17.37 |
| swap_div | model and schematic | 85 | 215.4 | -8.12 |

Every swap locks. The behavioural loop itself holds about -15 ps, the offset of the behavioural detector and pump, which the model fit will remove. With the transistor detector and the behavioural pump the held error sits near -19 ps, close enough to the 25 ps window that the count of held cycles drops to 63.
