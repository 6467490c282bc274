# Oscillator held Q ahead after a strong start

The first all-transistor loop runs never locked. The feedback period was 11.4 ns against the reference's 10.26 ns, and vctrl ran to the rail. The tank ran at 2.76 GHz in band 6 at 0.94 V, where the vco bench gives 3.12 GHz.

The deck started the oscillator with the I tank at 1.6 V and 0.6 V. A scratch copy of the vco bench with that start settled with Q ahead (qp rising 270 degrees after ip) at 2.78 GHz and stayed there for 30 ns, while the bench's 20 mV start settles I ahead at 3.117 GHz. The directivity devices pull the frequency up in the wanted sense and down in the other, and the Q-ahead mode is stable once reached.

The tloop deck now starts from the same 20 mV imbalance as the vco bench and prints iq_lead at the end of the run. A part that starts Q ahead relies on the sequencer's restart through en. The iq bench now kicks the core in bands 0 and 15 at every corner, including 1 V on the I tank alone, which ends I ahead there (iq-bench.md). Band 6 is not run.
