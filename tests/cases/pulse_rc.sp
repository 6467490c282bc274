pulse_rc case for the donq.waveform tests, its outputs written by tests/cases/make_cases.py
vin in 0 pulse(0 1.8 0.5n 0.1n 0.1n 0.9n 2n)
r1 in out 1k
c1 out 0 0.5p

.control
tran 0.1n 4n
write pulse_rc.raw
set filetype=ascii
write pulse_rc_ascii.raw
set wr_vecnames
wrdata pulse_rc_pairs.txt v(in) v(out) i(vin)
set wr_singlescale
wrdata pulse_rc_single.txt v(in) v(out) i(vin)

ac dec 2 1e6 1e9
set filetype=binary
write pulse_rc_ac.raw
.endc
.end
