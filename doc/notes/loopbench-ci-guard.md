# Loop bench past its guard in CI

- Seen: in the CI run of commit f8d9704 on 8 cores, the loop bench at fast had not finished after its 20-minute guard, so lock_settle, lock_tr_count, lock_tr_sign and model_agree gave no value there and the spec check ended in ERROR. At tt and slow the same bench finished in 18.5 and 18.8 minutes. Every operating point converged by source stepping.
- Cause: run alone, the bench takes about 8 minutes a corner (476 s of ngspice CPU at fast, runs/loop.fast.txt), 148 s of it in each of the locked and stepped transistor runs. In CI those two runs took 7.5 to 8 and 6 minutes, because the flow bench's two threads now run beside eight simulations on the eight cores.
- Fix: the flow bench runs on one thread, so CI puts nine threads on the eight cores in place of ten. The loop bench's guard stays at 20 minutes. A guard of 30 minutes was committed first (e3ea220) and taken back, because it eased a check rather than removing the load. No whole CI run was made with the one-thread flow, so whether the loop bench at fast now fits inside 20 minutes on this machine is not known.
