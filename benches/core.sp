core coverage bench: band 15 at 0.55 V and band 0 at 1.15 V, settled reads
.include ../netlists/qvco_core.spice
.include ../netlists/qvco_coils.spice
.include ../netlists/qvco_bias.spice
.include ../netlists/qvco.spice
.include ../netlists/bias.spice
.include ../netlists/cml_buf.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

* BIAS
xbias ibias ibcmli ibcmlq ibcp vb0 vb1 vb2 en vdd 0 bias
xcpload ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands in for the pump's input diode

* CONTROLS
* The vco bench's staircase up to its 1.15 V level: 18 ns at 0.4 V, then 12 ns a level.
vc vctrl 0 pwl(0 0.4 18n 0.4 18.5n 0.55 30n 0.55 30.5n 0.7 42n 0.7 42.5n 0.85 54n 0.85 54.5n 1.0 66n 1.0 66.5n 1.15)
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

* START
ikick 0 ip pwl(0 0 20p 0 70p 1m 120p 0)

* KLU fails at the first time step of the extracted core, and the sparse solver does not.
.options method=trap sparse itl1=500 gminsteps=0 itl4=40 noinit

.control
set noaskquit
save v(ip) v(in) v(vdd)
op
let supply = v(vdd)
set supply_text = "$&supply"
destroy all
setplot const
let vdd_level = $supply_text

* POINTS
* Each transient stops at the end of the level that is read and keeps the vco bench's time
* step for its band (3 ps for band 15, whose band above stays under 3.33 GHz at every corner),
* so the two reads repeat that bench's grid points f_b15_v0550 and f_b00_v1150.
compose codes values 15 0
compose level_end values 30e-9 78e-9
compose step_max values 3e-12 2.7e-12
let window = 2.8e-9
let cycles = 6
let rmax = exp(-window/50e-9)
let freq = unitvec(2)
let rem = unitvec(2)

let p = 0
while p < 2
  let code = codes[p]
  let bit0 = vdd_level * (code - 2*floor(code/2))
  let bit1 = vdd_level * (floor(code/2) - 2*floor(code/4))
  let bit2 = vdd_level * (floor(code/4) - 2*floor(code/8))
  let bit3 = vdd_level * floor(code/8)
  let stop = level_end[p]
  let step = step_max[p]
  set band_text = "$&code"
  set stop_text = "$&stop"
  set step_text = "$&step"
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
  tran 0.03p $stop_text 0 $step_text
  rusage time
  let vi = v(ip) - v(in)

  * SETTLED READ
  * The spans start at zero because a failed meas leaves its vector as it was.
  let start_a = const.stop - 3*const.window
  let start_b = const.stop - 2*const.window
  let start_c = const.stop - const.window
  let span_a = 0
  let span_b = 0
  let span_c = 0
  meas tran span_a trig vi val=0 rise=1 td=$&start_a targ vi val=0 rise=7 td=$&start_a
  meas tran span_b trig vi val=0 rise=1 td=$&start_b targ vi val=0 rise=7 td=$&start_b
  meas tran span_c trig vi val=0 rise=1 td=$&start_c targ vi val=0 rise=7 td=$&start_c
  if span_a <= 0 | span_b <= 0 | span_c <= 0
    echo core: band $band_text gave no frequency read and no figure is printed
    quit 1
  end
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
  let const.freq[const.p] = fc/1e6
  let const.rem[const.p] = abs(d2)*r/(1 - r)/1e6
  setplot const
  destroy all
  let p = p + 1
end

* FIGURES
* A read more than 1 MHz from its final value (the vco_settled bound) leaves the margin
* undecided, so the run stops without it.
let settle_rem_mhz = vecmax(rem)
if settle_rem_mhz > 1
  echo core: a read lies $&settle_rem_mhz MHz from its final value and no figure is printed
  quit 1
end
let f_low_win_mhz = freq[0]
let f_high_win_mhz = freq[1]
let coverage_margin_mhz = min(3049.6 - f_low_win_mhz, f_high_win_mhz - 3200)
print f_low_win_mhz f_high_win_mhz coverage_margin_mhz settle_rem_mhz
rusage totalcputime
.endc

.end
