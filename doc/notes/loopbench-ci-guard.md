# Loop bench past its guard in CI

- Seen: in the CI run of commit f8d9704 on 8 cores, the loop bench at fast had not finished after its 20-minute guard, so lock_settle, lock_tr_count, lock_tr_sign and model_agree gave no value there and the spec check ended in ERROR. At tt and slow the same bench finished in 18.5 and 18.8 minutes. The landing CI of commit c0c84b5, with the flow on one thread, left no CPU time for the loop bench at any corner and ended in SIGNOFF FAIL on the spec check.
- Cause: the locked and stepped transistor runs took 431 and 370 s of ngspice time at tt in that run, one after the other, and the settling run another 198 s. The machine was slower than on the day of the f26486b run: div4_tspc took 30 s alone on 2026-12-22 against 18 s a run in the f26486b CI, and eight copies of the iq deck side by side took only 5 % longer than one alone, so the extra time came from the machine and not from the other simulations. The one-thread flow did not change that.
- Fix: the locked and stepped runs are independent, so benches/model.py now runs them side by side, one ngspice thread each, and donq/command.py takes each run's CPU from its own process. `signoff sim signoff/donq.toml loop --corner fast` on 2026-12-22, beside three helpers' simulations, took 14.1 minutes of wall time against the 20-minute guard, with 421.0 and 417.5 s for the two runs and 1260.2 s of CPU in all (schematic blocks, extracted core): settle_hold_cycles 116, tr_count_err 0, tr_phase_shrink_pct 69.93, step_agree_err_pct 3.84, power_mw 32.809. The guard stays at 20 minutes. A guard of 30 minutes was committed once (e3ea220) and taken back, because it eased a check rather than removing its cause.
- Same fix elsewhere: the model bench's three cold starts are independent too and now run side by side (donq/coldstart.py), so the model bench at tt, the longest at 12.9 minutes in that CI run, leaves more room under its 16-minute guard.
- The vco bench came close to its own 20-minute guard in the same run (1119 s of ngspice time at slow). benches/vco.py now runs vco.sp twice side by side, bands 0 to 7 and 8 to 15, and works out the figures from both halves' settled reads. The second half starts at the deck's longest step, 3 ps, which band 8 also got in the sequential run because band 7 tops out below 3.33 GHz at every corner, and the bench fails if that ever stops being true. `signoff sim signoff/donq.toml vco --corner tt` gave every figure of runs/vco.tt.txt to ten digits (the kvco slopes now come from the printed frequencies and differ in the ninth), except iq_phase_deg, 90.04076 against 90.04065 degrees, which no row judges, in 7.9 minutes of wall time and 892.7 s of CPU.
- Seen next: in the CI run of d301f2c the loop bench finished at every corner (17.5 minutes at fast) and the vco bench too (13.4 minutes), but the model bench at tt ran past its 16-minute guard in its noise budget, which started only after the cold starts. signoff ran eight jobs, and the benches' own side-by-side simulations put up to about seventeen on the eight cores during the first quarter of an hour, so the model bench's block measurements took twice their time alone. In the release run of 77710b4 the same bench had finished in 14.7 minutes.
- Fix: the noise budget at tt runs beside the cold starts, and the Makefile gives signoff three quarters of the cores (six of eight), so the benches' extra simulations fit beside its jobs. `signoff sim signoff/donq.toml model --corner tt` took 5.8 minutes on a quiet machine with the same figures (jitter_ps 0.906, lock times 21.717 to 22.789 us). No whole CI run has been made with these two changes.
