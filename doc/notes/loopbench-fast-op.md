# Operating point of the whole IP at fast

- Seen: at fast the locked run's operating point failed with "1095.57 out of range for cosh" in the varactor model, after dynamic gmin, true gmin and source stepping had all failed. The first pass, identical but for the pump disabled, found its operating point at once, and so did the locked run at tt and slow.
- First attempt: enabling the pump by a ramp 1 ns into the run. The operating point was then found, but the pump's mirrors came up so slowly that no current flowed in the ten measured cycles. At tt the locked run drifted to -555 ps and the step never shrank (tr_phase_shrink_pct 5.3 %, step_agree_err_pct 85 %), so this was dropped.
- Second attempt: rshunt=1e12 (1 Tohm from every node to ground) let the locked run through at fast, but then the first pass failed the same way, and at 1e10 the locked run failed again. Dropped.
- Fix: the tank is no longer forced off balance by .ic at the start. The operating point is the balanced one, and a 50 uA pulse of 50 ps (2.5 fC) into ip, starting 20 ps into the run, starts the oscillator, which reaches full swing within 1 ns. The same kick starting at 0 ps still failed in the first time steps of a band staircase at slow on the retuned oscillator. With it both the first pass and the locked run at fast find their operating point at once. The AC deck for the vctrl load keeps the pump disabled in the whole IP and adds back the difference between a lone pump enabled and disabled.
