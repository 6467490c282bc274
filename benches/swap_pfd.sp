donq loop with transistor reference buffer and detector
.include ../model/cp_beh.spice
.include ../netlists/lpf.spice
.include ../netlists/refbuf.spice
.include ../netlists/pfd.spice

.param fref=97.5e6 tedge=200p tref=20n
.param vpreset=0.7845
* The model's first divided edge comes about 5 ns into the run.
.param phase0={-2 * 3.141592653589793 * 32 * fref * 5n}

vdd vdd 0 {vdd}

* REFERENCE
vref refsrc 0 pulse(0 {vdd} {tref} {tedge} {tedge} {0.5 / fref - tedge} {1 / fref})
rref refsrc ref_in 50
cpad ref_in 0 1p

* DETECTOR AND PUMP
xrefbuf ref_in refp vdd 0 refbuf
xpfd refp fbp up upb dn dnb vdd 0 pfd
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

.ic v(vctrl)={vpreset} v(xlpf.zero)={vpreset} v(xpfd.uqb)={vdd} v(xpfd.dqb)={vdd}

.control
set filetype=binary
save v(refp) v(fbp) v(vctrl) v(vdd)

* FIRST PASS
* The reference is held back to tref = 20 ns, after the first feedback edge. Moving tref by the
* measured offset puts the second pass's first reference edge 0.3 ns ahead of it at the PFD.
tran 6p 22n
let half = v(vdd)[0] / 2
meas tran first_fb when v(fbp)=$&half rise=1
meas tran first_ref when v(refp)=$&half rise=1
let tref_locked = 20n + first_fb - 0.3n - first_ref
alterparam tref = $&tref_locked
reset

* LOCK RUN
tran 6p 1.1u
write swap_pfd.raw v(refp) v(fbp) v(vctrl)
rusage time
.endc
.end
