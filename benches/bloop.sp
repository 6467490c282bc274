donq behavioural loop
.include ../model/pfd_beh.spice
.include ../model/cp_beh.spice
.include ../netlists/lpf.spice

.param fref=97.5e6 tedge=200p tstart=2n terr=0.3n
.param vpreset=0.7845
* Band 7 puts 3.12 GHz nearest 0.85 V, at 0.7845 V. The VCO starts at the
* phase that places its first divided rising edge terr after the reference's.
.param phase0={-2 * 3.141592653589793 * 32 * fref * (tstart + tedge / 2 + terr)}

vdd vdd 0 {vdd}

* REFERENCE
vref refsrc 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 / fref - tedge} {1 / fref})
rref refsrc refp 50
cwref refp 0 10f $ wire

* DETECTOR AND PUMP
xpfd refp fbp up upb dn dnb vdd 0 pfd_beh
xcp up upb dn dnb vctrl ibias_cp vdd 0 vdd vdd 0 cp_beh

* FILTER
xlpf vctrl 0 lpf

* OSCILLATOR
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 0
nvco ip in qp qn fbp vctrl b0 b1 b2 b3 vdd 0 qvco_tt
.model qvco_tt qvco phase0={phase0}

.ic v(vctrl)={vpreset}
.options method=trap
.tran 10p 1130n 0 6p

.control
set filetype=binary
run
write bloop.raw v(refp) v(fbp) v(vctrl)
rusage time
.endc
.end
