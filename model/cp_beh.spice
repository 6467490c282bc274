* Behavioural charge pump of 150 uA plus 50 uA for cpsel0 and 100 uA for cpsel1.
.subckt cp_beh up upb dn dnb out ibias en cpsel0 cpsel1 vdd vss
.func on(x, width) {0.5 * (1 + tanh(x / width))}

* BIAS INPUT
* Stands in for the mirror diode, so that a bias block feeding ibias sees about 0.6 V.
rbias ibias vss 24k

* PUMP
* The up and dn inputs are read with a wide 0.25 V threshold so that the current
* edges stay as smooth as the PFD outputs. Each side fades out within about
* 0.15 V of its rail, as a real pump does in triode.
bicp icp vss v = 150u + 50u * on(v(cpsel0, vss) - v(vdd, vss) / 2, 0.05)
+ + 100u * on(v(cpsel1, vss) - v(vdd, vss) / 2, 0.05)
bpump vss out i = v(icp, vss) * on(v(en, vss) - v(vdd, vss) / 2, 0.05)
+ * (on(v(up, vss) - v(vdd, vss) / 2, 0.25) * on(v(vdd, out) - 0.15, 0.05)
+ - on(v(dn, vss) - v(vdd, vss) / 2, 0.25) * on(v(out, vss) - 0.15, 0.05))
.ends cp_beh
