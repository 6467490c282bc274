.subckt qvco_coils ip in qp qn ti tq si sq vss
* The PDK has no inductor model, so these coils are ideal L, R, C and K pi models.

* TANK COILS
* Four separate 5 nH coils with Q = 10 at 3.2 GHz, so R = 2*pi*3.2G*5n/10.
l1 ip n1 5n
r1 n1 ti 10.05
c1a ip vss 20f $ winding to substrate
c1b ti vss 20f
l2 in n2 5n
r2 n2 ti 10.05
c2a in vss 20f
c2b ti vss 20f
l3 qp n3 5n
r3 n3 tq 10.05
c3a qp vss 20f
c3b tq vss 20f
l4 qn n4 5n
r4 n4 tq 10.05
c4a qn vss 20f
c4b tq vss 20f

* CENTRE-TAP STRAP
* The two centre taps are strapped so that the second-harmonic common-mode currents of the two
* tanks cancel there in quadrature. With separate feeds the in-phase mode is stable as well.
l7 ti n7 0.2n
r7 n7 tq 0.5

* TAIL PAIR
* Two 0.7 nH coils with k = 0.55. L6 is wound from the grounded end, so anti-phase tail currents
* add their flux and see L(1+k) = 1.085 nH. With the tail nodes' capacitance the odd mode resonates
* near 12 GHz, clear above twice the highest output frequency at every corner, because a resonance
* near 2f pulls the oscillation and turns the tuning curves back. R sets the odd-mode Q to 10 at
* 6.4 GHz.
l5 si n5 0.7n
r5 n5 vss 4.363
c5 si vss 15f
l6 n6 sq 0.7n
r6 vss n6 4.363
c6 sq vss 15f
k56 l5 l6 0.55

.ends qvco_coils
