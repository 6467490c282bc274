op_tran case for the donq.waveform tests, its output written by tests/cases/make_cases.py
vin in 0 pulse(0 1.8 0.5n 0.1n 0.1n 0.9n 2n)
r1 in out 1k
c1 out 0 0.5p
.op
.tran 0.1n 2n
.end
