.subckt pfd_beh ref fb up upb dn dnb vdd vss
.func level(x, width) {0.5 * (1 + tanh(x / width))}
.param gset=0.4m grst=1.6m ghold=0.1m

* Every edge on the rising path takes 20 ps or more. The loop runs at 6 ps
* steps, and sharper edges turn the pump charge into a multiple of the step.

* INPUT EDGES
* Each input is squared to a 0/1 V node and compared with an RC-delayed copy,
* which gives a set pulse of about 40 ps on its rising edge.
bri ri vss v = level(v(ref, vss) - v(vdd, vss) / 2, 0.1)
rri ri rid 5k
cri rid vss 10f
bsup sup vss v = v(ri, vss) * (1 - level(v(rid, vss) - 0.5, 0.1))

bfi fi vss v = level(v(fb, vss) - v(vdd, vss) / 2, 0.1)
rfi fi fid 5k
cfi fid vss 10f
bsdn sdn vss v = v(fi, vss) * (1 - level(v(fid, vss) - 0.5, 0.1))

* STATE LATCHES
* Reset is four times stronger than set, and the weak hold loop keeps each
* state between pulses.
bu vss u i = {gset} * v(sup, vss) * (1 - v(u, vss)) - {grst} * v(rst, vss) * v(u, vss)
+ + {ghold} * (level(v(u, vss) - 0.5, 0.1) - v(u, vss))
cu u vss 10f
bd vss d i = {gset} * v(sdn, vss) * (1 - v(d, vss)) - {grst} * v(rst, vss) * v(d, vss)
+ + {ghold} * (level(v(d, vss) - 0.5, 0.1) - v(d, vss))
cd d vss 10f

* RESET DELAY
* 0.69 RC is 100 ps. The RC input only falls once a latch is past its midpoint,
* so the reset never releases a half-cleared state.
bboth both vss v = level(v(u, vss) - 0.5, 0.1) * level(v(d, vss) - 0.5, 0.1)
rboth both bothd 10k
cboth bothd vss 14.5f
brst rst vss v = level(v(bothd, vss) - 0.5, 0.1)

* OUTPUTS
* The outputs follow the latch states linearly to keep their edges smooth.
bup up vss v = v(vdd, vss) * v(u, vss)
bupb upb vss v = v(vdd, vss) * (1 - v(u, vss))
bdn dn vss v = v(vdd, vss) * v(d, vss)
bdnb dnb vss v = v(vdd, vss) * (1 - v(d, vss))
.ends pfd_beh
