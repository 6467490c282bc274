duty_det average, slope, ripple and step settling
.include ../netlists/duty_det.spice
.include ../netlists/strongarm.spice

.param per=312.5p tedge=30p clockon=0 tstep=1 vstep=4.9m
.param high48=0.4836 high50=0.5027 high52=0.5212 shift48=0 shift50=0 shift52=0
.param start48=0.864 start50=0.9 start52=0.936
vdd vdd 0 {vdd}

* ONE PHASE
* A clkinv_8 drives the serializer load, the detector and its comparator, with the
* decision loaded by an inverter in place of the logic's flop.
.subckt phase src clk avg mid dec sclk vdd vdet
xdrv src 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_8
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
* 100 MHz, rising every 10 ns from 5 ns, or held in reset while clockon is 0.
vsclk sclksrc 0 pulse({vdd} {vdd*(1-clockon)} 5n 50p 50p 4.95n 10n)
xsclk sclksrc 0 0 vdd vdd sclk sky130_fd_sc_hd__clkinv_2

* PHASES
* The driver inverts, so each source is low for the phase's high time. The driver takes
* about 0.3 % of duty off at tt, and shift corrects the rest at each corner. The duty
* used is the one measured at the detector's input.
v48 s48 0 pulse({vdd} 0 0 {tedge} {tedge} {(high48+shift48)*per-tedge} {per})
v50 s50a 0 pulse({vdd} 0 0 {tedge} {tedge} {(high50+shift50)*per-tedge} {per})
v52 s52 0 pulse({vdd} 0 0 {tedge} {tedge} {(high52+shift52)*per-tedge} {per})
x48 s48 c48 a48 m48 d48 sclk vdd vdd phase
x50 s50 c50 a50 m50 d50 sclk vdd vdet phase
x52 s52 c52 a52 m52 d52 sclk vdd vdd phase

* DUTY STEP
* The 50 % phase steps at tstep through a shift of its source's level, which moves both
* crossings as a threshold trim step does, by about 0.25 % of duty at tt.
vstepsrc s50 s50a pwl(0 0 {tstep} 0 {tstep+0.5n} {-vstep})

* DETECTOR SUPPLY
vdet vdd vdet 0

* The averages start at the levels of the first run, so they begin settled.
.ic v(a48)={start48} v(x48.xdet.n1)={start48} v(a50)={start50} v(x50.xdet.n1)={start50}
.ic v(a52)={start52} v(x52.xdet.n1)={start52}
.options method=trap

.control
let per = 312.5e-12

* LEVELS
* Short runs with the comparator in reset. The first two move each source so that its
* phase lands on 48, 50 or 52 % at this corner, by a secant through the duty read at no
* shift and at a first guess, since one inverter's delay moves the duty by several
* percent between corners. The third gives the mean of each phase, which is what its
* average settles to.
foreach k 48 50 52
  let first_$k = 0
  let guess_$k = 0
end
foreach pass 1 2 3
  tran 6p 5n 0 6p
  let half = v(vdd)[0] / 2
  foreach k 48 50 52
    meas tran r1 when v(c$k)=$&half rise=1 from=2n
    meas tran f1 when v(c$k)=$&half fall=1 from=$&r1
    meas tran r9 when v(c$k)=$&half rise=9 from=2n
    let duty = (f1 - r1) / ((r9 - r1) / 8)
    if $pass eq 1
      let first_$k = duty
      let guess_$k = $k / 100 - duty
      let shift = guess_$k
      alterparam shift$k = $&shift
    end
    if $pass eq 2
      let shift = guess_$k * ($k / 100 - first_$k) / (duty - first_$k)
      alterparam shift$k = $&shift
    end
    if $pass eq 3
      meas tran level avg v(c$k) from=$&r1 to=$&r9
      alterparam start$k = $&level
    end
  end
  if $pass lt 3
    reset
  end
end

* MAIN RUN
* Figures are read over the comparator cycle from 10 to 20 ns, before the step at 22 ns.
alterparam clockon = 1
alterparam tstep = 22n
reset
tran 6p 62n 0 6p
meas tran vsupply find v(vdd) at=10n
let half = vsupply / 2

* DUTY, AVERAGE AND RIPPLE
* Ripple is taken over the 3.2 GHz cycle before the comparator's sampling edge at 15 ns.
let worst_ripple = 0
let worst_ripple_avg = 0
foreach k 48 50 52
  let diff$k = v(a$k) - v(m$k)
  meas tran tr1 when v(c$k)=$&half rise=1 from=10n
  meas tran tf1 when v(c$k)=$&half fall=1 from=$&tr1
  meas tran tr2 when v(c$k)=$&half rise=31 from=10n
  let duty_$k = 100 * (tf1 - tr1) / ((tr2 - tr1) / 30)
  meas tran dmean avg diff$k from=10n to=20n
  let diff_$k = 1000 * dmean
  meas tran rmax max diff$k from=14.6875n to=15n
  meas tran rmin min diff$k from=14.6875n to=15n
  let ripple = 1000 * (rmax - rmin)
  if ripple > worst_ripple
    let worst_ripple = ripple
  end
  meas tran amax max v(a$k) from=14.6875n to=15n
  meas tran amin min v(a$k) from=14.6875n to=15n
  let ripple = 1000 * (amax - amin)
  if ripple > worst_ripple_avg
    let worst_ripple_avg = ripple
  end
  meas tran dlast find v(d$k) at=19n
  let dec_$k = dlast gt half
end
let slope = (diff_52 - diff_48) / (duty_52 - duty_48)
let offset = diff_50 / slope - (duty_50 - 50)

* The offset splits into the detector's own error against the mean of clk,
* and the gap between that mean and the duty at the vdd/2 crossings, which
* depends on the shape of the edges.
meas tran cmean avg v(c50) from=10n to=20n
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
* some 0.6 mV apart, and it undoes that at reset. The final value is taken
* 30 to 40 ns after the step, where about 0.2 mV of it is still to come.
meas tran ts1 when v(c50)=$&half rise=1 from=42n
meas tran ts2 when v(c50)=$&half fall=1 from=$&ts1
meas tran ts3 when v(c50)=$&half rise=31 from=42n
let step = 100 * (ts2 - ts1) / ((ts3 - ts1) / 30) - duty_50
let phase = time - 10n * floor(time / 10n)
let quiet = (phase ge 1.5n) * (phase lt 5n)
let moved = v(a50) - v(m50) - diff_50 / 1000
let late = quiet * (time gt 52n)
let moved_late = moved * late
meas tran moved_sum avg moved_late from=52n to=62n
meas tran late_sum avg late from=52n to=62n
let final = moved_sum / late_sum
let outside = (abs(moved - final) gt 0.9m) * quiet * (time gt 22n)
let settle = (vecmax(outside * time) - 22n) * 1e9
let step_mv = 1000 * final
echo "step_pct = $&step"
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle"

* POWER
* The midpoint takes its power from vdd and the average path from the phase.
* xr1 is taken as a quarter of xrt plus xrb, which the midpoint current gives.
meas tran idet avg i(vdet) from=10n to=20n
let rpath = vsupply / (4 * idet)
let ppath = (v(c50) - v(x50.xdet.n1)) * v(c50) / rpath
meas tran pmean avg ppath from=10n to=20n
let power = 1e6 * (pmean + idet * vsupply)
echo "power_uw = $&power"
rusage everything
.endc
.end
