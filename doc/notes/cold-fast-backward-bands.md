# Cold start at fast ended in cal_fail at 100 MHz

- Seen: at fast, with a plant fitted to an earlier oscillator, the cold start at 100 MHz ended in cal_fail 23.14 us after release. The search ended on band 7 after a fifth window against band 6. Within 130 ns of loop closing vctrl fell from the 0.893 V hold to about 0.1 V and stayed there. The vctrl check stepped to band 8, which stayed at the rail as well, then to band 9, which ran up to 1.46 V because its top (3.179 GHz at 1.3 V) is under 3.2 GHz. With both steps spent, the calibration failed. 95.3 MHz and the band-boundary reference locked in 22.78 and 22.29 us.
- Cause: bands 6 to 9 at fast tuned backward below 0.65 to 0.75 V (band 7 ran 3.2346 GHz at 0.4 V, 3.1778 GHz at 0.75 V and 3.2354 GHz at 1.3 V), the oscillator fault of design-review case 19 (model-fast-backward.md). The first pump pulses after loop closing carry an arbitrary start error, and through R they swing vctrl by most of a volt. Where the band turns back, the loop's feedback has the wrong sign, so it drove vctrl to the rail, and the next bands turned back in the same range.
- Fix: in the oscillator, whose tail resonance was moved clear of twice the output frequency. On the final netlists every band that the model bench measures at fast (10 to 15) rises from 0.4 to 1.3 V, and the cold start at 100 MHz locks in band 10 at 0.897 V with the lock bit and cal_done from 21.707 us, without a band step or restart (runs/model.fast.txt, model). Nothing changed in the cold start.
