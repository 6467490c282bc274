duty_det average, slope, ripple and step settling
.include ../netlists/duty_det.spice
.include ../netlists/strongarm.spice

.param per=312.5p tedge=30p tstep=60n vstep=5.7m
vdd vdd 0 {vdd}

* ONE PHASE
* Driver, serializer load, detector and its comparator, with the decision
* loaded by an inverter in place of the logic's flop.
.subckt phase src clk avg mid dec sclk vdd vdet
xdrv1 src 0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_8
xdrv2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_16
xl1 clk 0 0 vdd vdd nc1 sky130_fd_sc_hd__clkinv_2
xl2 clk 0 0 vdd vdd nc2 sky130_fd_sc_hd__clkinv_2
xl3 clk 0 0 vdd vdd nc3 sky130_fd_sc_hd__clkinv_2
cwire clk 0 40f $ wire
xdet clk avg mid vdet 0 duty_det
xcmp avg mid sclk dec decb vdd 0 strongarm
xflop dec 0 0 vdd vdd nf1 sky130_fd_sc_hd__inv_1
xflopb decb 0 0 vdd vdd nf2 sky130_fd_sc_hd__inv_1
.ends

* COMPARATOR CLOCK
* 100 MHz, rising every 10 ns from 5 ns, on a 3.2 GHz rising edge.
vsclk sclksrc 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
xsclk sclksrc 0 0 vdd vdd sclk sky130_fd_sc_hd__clkinv_2

* PHASES
* The driver chain adds about 0.8 % of duty at tt, so the source widths are
* set to land near 48, 50 and 52 % at clk. The duty used is the one measured.
v48 s48 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.4727*per-tedge} {per})
v50 s50 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.4921*per-tedge} {per})
v52 s52 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5115*per-tedge} {per})
x48 s48 c48 a48 m48 d48 sclk vdd vdd phase
x50 s50 c50 a50 m50 d50 sclk vdd vdet phase
x52 s52 c52 a52 m52 d52 sclk vdd vdd phase

* DUTY STEP
* A copy of the 50 % phase steps by 0.2 % through a 5.7 mV shift of its
* source's level, which moves the crossings as a threshold trim step does.
* The step is read against the 50 % phase, so the start-up of both cancels.
vst sst 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.4921*per-tedge} {per})
vstep ss sst pwl(0 0 {tstep} 0 {tstep+0.5n} {vstep})
xst ss cst ast mst dst sclk vdd vdd phase

* DETECTOR SUPPLY
vdet vdd vdet 0

* Starting values are for 1.8 V. avg and mid start equally far off at other
* supplies and settle alike, so their difference starts close.
.ic v(a48)=0.864 v(x48.xdet.n1)=0.864 v(a50)=0.9 v(x50.xdet.n1)=0.9 v(a52)=0.936 v(x52.xdet.n1)=0.936
.ic v(ast)=0.9 v(xst.xdet.n1)=0.9
.ic v(m48)=0.9 v(m50)=0.9 v(m52)=0.9 v(mst)=0.9
.ic v(x48.xdet.m1)=0.9 v(x50.xdet.m1)=0.9 v(x52.xdet.m1)=0.9 v(xst.xdet.m1)=0.9
.options method=trap
.tran 6p 130n 0 6p

.control
run
meas tran vsupply find v(vdd) at=50n
let half = vsupply / 2

* DUTY, AVERAGE AND RIPPLE
* Read over the last 40 ns. Ripple is taken over the 3.2 GHz cycle before the
* comparator's sampling edge at 125 ns.
let worst_ripple = 0
let worst_ripple_avg = 0
foreach k 48 50 52
  let diff$k = v(a$k) - v(m$k)
  meas tran tr1 when v(c$k)=$&half rise=1 from=90n
  meas tran tf1 when v(c$k)=$&half fall=1 from=$&tr1
  meas tran tr2 when v(c$k)=$&half rise=101 from=90n
  let duty_$k = 100 * (tf1 - tr1) / ((tr2 - tr1) / 100)
  meas tran dmean avg diff$k from=90n to=130n
  let diff_$k = 1000 * dmean
  meas tran rmax max diff$k from=124.6875n to=125n
  meas tran rmin min diff$k from=124.6875n to=125n
  let ripple = 1000 * (rmax - rmin)
  if ripple > worst_ripple
    let worst_ripple = ripple
  end
  meas tran amax max v(a$k) from=124.6875n to=125n
  meas tran amin min v(a$k) from=124.6875n to=125n
  let ripple = 1000 * (amax - amin)
  if ripple > worst_ripple_avg
    let worst_ripple_avg = ripple
  end
  meas tran dlast find v(d$k) at=129n
  let dec_$k = dlast gt half
end
let slope = (diff_52 - diff_48) / (duty_52 - duty_48)
let offset = diff_50 / slope - (duty_50 - 50)

* The offset splits into the detector's own error against the mean of clk,
* and the gap between that mean and the duty at the vdd/2 crossings, which
* depends on the shape of the edges.
meas tran cmean avg v(c50) from=90n to=130n
let offset_mean = (diff_50 / 1000 - cmean + half) / vsupply * 100
let offset_edges = 100 * cmean / vsupply - duty_50
echo "duty_48_pct = $&duty_48"
echo "duty_50_pct = $&duty_50"
echo "duty_52_pct = $&duty_52"
echo "diff_48_mv = $&diff_48"
echo "diff_50_mv = $&diff_50"
echo "diff_52_mv = $&diff_52"
echo "slope_mv_per_pct = $&slope"
echo "offset_pct = $&offset"
echo "offset_detector_pct = $&offset_mean"
echo "offset_edges_pct = $&offset_edges"
echo "ripple_mv = $&worst_ripple"
echo "ripple_avg_mv = $&worst_ripple_avg"
echo "decision_48 = $&dec_48"
echo "decision_50 = $&dec_50"
echo "decision_52 = $&dec_52"

* STEP AND SETTLING
* Settled means within 0.9 mV (0.05 % of duty) of the final value, ripple
* included. Only the reset half of each comparator cycle is read, from 1.5 ns
* after the falling edge to the next rising edge, because that is what the
* comparator decides on. While it evaluates, its own kick holds avg and mid
* some 0.6 mV apart, and it undoes that at reset.
meas tran ts1 when v(cst)=$&half rise=1 from=90n
meas tran ts2 when v(cst)=$&half fall=1 from=$&ts1
meas tran ts3 when v(cst)=$&half rise=101 from=90n
let step = 100 * (ts2 - ts1) / ((ts3 - ts1) / 100) - duty_50
let phase = time - 10n * floor(time / 10n)
let quiet = (phase ge 1.5n) * (phase lt 5n)
let moved = v(ast) - v(mst) - diff50
let late = quiet * (time gt 110n)
let moved_late = moved * late
meas tran moved_sum avg moved_late from=110n to=130n
meas tran late_sum avg late from=110n to=130n
let final = moved_sum / late_sum
let outside = (abs(moved - final) gt 0.9m) * quiet * (time gt 60n)
let settle = (vecmax(outside * time) - 60n) * 1e9
let step_mv = 1000 * final
echo "step_pct = $&step"
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle"

* POWER
* The midpoint takes its power from vdd and the average path from the phase.
* xr1 is taken as a quarter of xrt plus xrb, which the midpoint current gives.
meas tran idet avg i(vdet) from=90n to=130n
let rpath = vsupply / (4 * idet)
let ppath = (v(c50) - v(x50.xdet.n1)) * v(c50) / rpath
meas tran pmean avg ppath from=90n to=130n
let power = 1e6 * (pmean + idet * vsupply)
echo "power_uw = $&power"
rusage
.endc
.end
