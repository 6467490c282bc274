vco tuning bench: 16 bands, one vctrl staircase each from 0.4 to 1.3 V, settled reads
.include ../netlists/qvco_core.spice
.include ../netlists/qvco_coils.spice
.include ../netlists/qvco_bias.spice
.include ../netlists/qvco.spice
.include ../netlists/bias.spice
.include ../netlists/cml_buf.spice
.include ../netlists/vctrl_ref.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

* BIAS
xbias ibias ibcmli ibcmlq ibcp vb0 vb1 vb2 en vdd 0 bias
xcpload ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands in for the pump's input diode

* CONTROLS
* 18 ns at 0.4 V for the start, then 12 ns at each level after a 0.5 ns ramp
vc vctrl 0 pwl(0 0.4 18n 0.4 18.5n 0.55 30n 0.55 30.5n 0.7 42n 0.7 42.5n 0.85 54n 0.85 54.5n 1.0 66n 1.0 66.5n 1.15 78n 1.15 78.5n 1.3)
vbi0 bi0 0 0
vbi1 bi1 0 0
vbi2 bi2 0 0
vbi3 bi3 0 0
vbq0 bq0 0 0
vbq1 bq1 0 0
vbq2 bq2 0 0
vbq3 bq3 0 0

* OSCILLATOR
xvco ip in qp qn vctrl vb0 vb1 vb2 bi0 bi1 bi2 bi3 bq0 bq1 bq2 bq3 ibias en vdd 0 qvco

* BUFFERS AND LOADS
* Each buffer output carries three cml2cmos inputs of 8.6 fF each.
xbufi ip in oip oin ibcmli vdd 0 cml_buf
xbufq qp qn oqp oqn ibcmlq vdd 0 cml_buf
coip oip 0 26f
coin oin 0 26f
coqp oqp 0 26f
coqn oqn 0 26f

* LOCK WINDOW TAPS
* hold stays low, so only the tap ladder draws current. The reference's own vctrl pin rests
* on vmid, where a hold would drive it.
vhold hold 0 0
vholdb holdb 0 {vdd}
xref vmid hold holdb vlo vmid vhi vdd 0 vctrl_ref

* START
* A 50 fC kick into ip starts the I tank, and the directivity pulls Q in behind it.
ikick 0 ip pwl(0 0 20p 0 70p 1m 120p 0)

* KLU fails at the first time step of the extracted core, and the sparse solver does not.
.options method=trap sparse itl1=500 gminsteps=0 itl4=40 noinit

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn) v(vdd) v(vlo) v(vhi)
op
let supply = v(vdd)
let tap_low = v(vlo)
let tap_high = v(vhi)
set supply_text = "$&supply"
set low_text = "$&tap_low"
set high_text = "$&tap_high"
destroy all
setplot const
let vdd_level = $supply_text
let window_low = $low_text
let window_high = $high_text

* SETTLING WINDOWS
* Each level is read in three windows of six cycles, started 2.8 ns apart and ending with
* the level. The drift between them and its ratio give the time constant and the remainder
* to the final value. A ratio outside (0, rmax) is taken as rmax, a 50 ns time constant, ten
* times the slowest settling seen after a step (the varactor gates and taps).
let level_end = vector(7)*12e-9 + 18e-9
let window = 2.8e-9
let cycles = 6
let rmax = exp(-window/50e-9)
let iq = 0

let freq = unitvec(112)
let rem = unitvec(112)
let tau = unitvec(112)
let fmax_band = unitvec(16)

* TIME STEP
* 100 steps a cycle of the band above, which is faster than the band being run, and 2.7 ps for
* band 0. benches/vco.py runs the bands in two halves and sets the second half's first step.
let step_max = 2.7e-12

let index = 0
let b = 0
foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $band
  let bit0 = vdd_level * (code - 2*floor(code/2))
  let bit1 = vdd_level * (floor(code/2) - 2*floor(code/4))
  let bit2 = vdd_level * (floor(code/4) - 2*floor(code/8))
  let bit3 = vdd_level * floor(code/8)
  set step_text = "$&step_max"
  reset
  alter vbi0 dc = $&bit0
  alter vbq0 dc = $&bit0
  alter vbi1 dc = $&bit1
  alter vbq1 dc = $&bit1
  alter vbi2 dc = $&bit2
  alter vbq2 dc = $&bit2
  alter vbi3 dc = $&bit3
  alter vbq3 dc = $&bit3

  * A first step of 0.3 fs avoids a Newton failure in the varactor model that longer first steps hit.
  tran 0.03p 90n 0 $step_text
  rusage time
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)

  let k = 0
  while k < 7
    let ends = const.level_end[k]
    let start_a = ends - 3*const.window
    let start_b = ends - 2*const.window
    let start_c = ends - const.window
    meas tran span_a trig vi val=0 rise=1 td=$&start_a targ vi val=0 rise=7 td=$&start_a
    meas tran span_b trig vi val=0 rise=1 td=$&start_b targ vi val=0 rise=7 td=$&start_b
    meas tran span_c trig vi val=0 rise=1 td=$&start_c targ vi val=0 rise=7 td=$&start_c
    let fa = const.cycles/span_a
    let fb = const.cycles/span_b
    let fc = const.cycles/span_c
    let d1 = fb - fa
    let d2 = fc - fb
    let r = const.rmax
    if abs(d1) > 0
      let ratio = d2/d1
      if ratio > 0 & ratio < const.rmax
        let r = ratio
      end
    end
    let point = const.index
    let const.freq[point] = fc/1e9
    let const.rem[point] = abs(d2)*r/(1 - r)/1e6
    let const.tau[point] = -const.window/ln(r)*1e9
    if $band = 08
      if k = 3
        meas tran period trig vi val=0 rise=1 td=$&start_c targ vi val=0 rise=2 td=$&start_c
        meas tran delay trig vi val=0 rise=1 td=$&start_c targ vq val=0 rise=2 td=$&start_c
        let lag = delay - period*floor(delay/period)
        let const.iq = 360*lag/period
      end
    end
    let const.index = const.index + 1
    let k = k + 1
  end
  setplot const
  destroy all
  let base = 7*b
  let fmax_band[b] = vecmax(freq[base,base+6])
  let step_max = 1/(100*fmax_band[b]*1e9)
  if step_max > 3e-12
    let step_max = 3e-12
  end
  let b = b + 1
end

* POINTS
* benches/vco.py reads these and works out every figure over both halves.
let index = 0
foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  foreach tag 0400 0550 0700 0850 1000 1150 1300
    let f_b{$band}_v{$tag} = freq[index]
    let rem_b{$band}_v{$tag} = rem[index]
    let tau_b{$band}_v{$tag} = tau[index]
    print f_b{$band}_v{$tag} rem_b{$band}_v{$tag} tau_b{$band}_v{$tag}
    let index = index + 1
  end
end
let window_low_v = window_low
let window_high_v = window_high
let iq_phase_deg = iq
print window_low_v window_high_v iq_phase_deg
rusage totalcputime
.endc

.end
