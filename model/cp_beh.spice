.subckt cp_beh up upb dn dnb out ibias en cpsel0 cpsel1 vdd vss i0=150u i1=200u i2=250u i3=300u
+ boost=0 tau=60p
.func on(x, width) {0.5 * (1 + tanh(x / width))}

* BIAS INPUT
* Stands in for the mirror diode, so that a bias block feeding ibias sees about 0.6 V.
rbias ibias vss 24k

* CODE CURRENT
* i0 to i3 are the currents of cpsel codes 0 to 3.
bsel0 s0 vss v = on(v(cpsel0, vss) - v(vdd, vss) / 2, 0.05)
bsel1 s1 vss v = on(v(cpsel1, vss) - v(vdd, vss) / 2, 0.05)
bicp icp vss v = {i0} * (1 - v(s0, vss)) * (1 - v(s1, vss)) + {i1} * v(s0, vss) * (1 - v(s1, vss))
+ + {i2} * (1 - v(s0, vss)) * v(s1, vss) + {i3} * v(s0, vss) * v(s1, vss)

* SHORT PULSES
* The transistor detector and pump give more charge per ps of error near zero than
* far from it, about 1.5 and 1.13 times the pump current at tt. Each side here
* starts at (1 + boost) times the code current and falls back to it with tau, and
* the fit sets i0 to i3 and boost from the measured charge near zero and at 100 ps.
bupon upon vss v = on(v(up, vss) - v(vdd, vss) / 2, 0.25)
bdnon dnon vss v = on(v(dn, vss) - v(vdd, vss) / 2, 0.25)
rupage upon upage 1k
cupage upage vss {tau / 1k}
rdnage dnon dnage 1k
cdnage dnage vss {tau / 1k}

* PUMP
* The up and dn inputs are read with a wide 0.25 V threshold so that the current
* edges stay as smooth as the PFD outputs. Each side fades out within about
* 0.15 V of its rail, as a real pump does in triode.
bpump vss out i = v(icp, vss) * on(v(en, vss) - v(vdd, vss) / 2, 0.05)
+ * (v(upon, vss) * (1 + {boost} * (1 - v(upage, vss))) * on(v(vdd, out) - 0.15, 0.05)
+ - v(dnon, vss) * (1 + {boost} * (1 - v(dnage, vss))) * on(v(out, vss) - 0.15, 0.05))
.ends cp_beh
