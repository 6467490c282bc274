vco tuning bench: 16 bands over vctrl 0.4 to 1.3 V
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
vc vctrl 0 0.85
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
* The I tank starts from a small offset. The Q tank is left alone, so each point also shows the
* directivity pulling Q into place behind I.
.ic v(ip)=0.86 v(in)=0.84

.options method=trap klu itl1=500 gminsteps=0 itl4=40

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn) v(vdd)
op
let supply = v(vdd)
set supply_text = "$&supply"
destroy all
setplot const
let vdd_level = $supply_text

let freq = unitvec(160)
let index = 0
foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $band
  let bit0 = vdd_level * (code - 2*floor(code/2))
  let bit1 = vdd_level * (floor(code/2) - 2*floor(code/4))
  let bit2 = vdd_level * (floor(code/4) - 2*floor(code/8))
  let bit3 = vdd_level * floor(code/8)
  foreach tag 04 05 06 07 08 09 10 11 12 13
    let level = $tag / 10
    reset
    alter vbi0 dc = $&bit0
    alter vbq0 dc = $&bit0
    alter vbi1 dc = $&bit1
    alter vbq1 dc = $&bit1
    alter vbi2 dc = $&bit2
    alter vbq2 dc = $&bit2
    alter vbi3 dc = $&bit3
    alter vbq3 dc = $&bit3
    alter vc dc = $&level

    * A first step of 1 fs avoids a Newton failure in the varactor model that longer first steps hit.
    tran 0.1p 11n 0 2.8p
    let vi = v(ip) - v(in)
    meas tran t_start when vi=0 rise=1 td=6n
    meas tran t_stop when vi=0 rise=13 td=6n
    let period12 = t_stop - t_start
    set pval = "$&period12"
    setplot const
    let freq[index] = 12 / $pval / 1e9
    let point = freq[index]
    echo "f_b{$band}_v{$tag} = $&point"
    let index = index + 1
    destroy all
  end
end

* FIGURES
let fmin = unitvec(16)
let fmax = unitvec(16)
let kmin = unitvec(16)
let kmax = unitvec(16)
let rising = 0
let b = 0
while b < 16
  let base = 10*b
  let fmin[b] = vecmin(freq[base,base+9])
  let fmax[b] = vecmax(freq[base,base+9])
  let slope = 1e4*(freq[base+2,base+8] - freq[base+1,base+7])
  let kmin[b] = vecmin(slope)
  let kmax[b] = vecmax(slope)
  let steps = freq[base+1,base+9] - freq[base,base+8]
  if vecmin(steps) > 0
    let rising = rising + 1
  end
  let b = b + 1
end
let overlap = unitvec(15)
let b = 0
while b < 15
  let common = fmax[b+1] - fmin[b]
  let narrow = min(fmax[b] - fmin[b], fmax[b+1] - fmin[b+1])
  let overlap[b] = common / narrow
  let b = b + 1
end
let f_low = vecmin(fmin)
let f_high = vecmax(fmax)
let overlap_min = vecmin(overlap)
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "overlap_min_frac = $&overlap_min"
echo "rising_bands = $&rising"
let b = 0
foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let low = fmin[b]
  let high = fmax[b]
  let kvco_low = kmin[b]
  let kvco_high = kmax[b]
  echo "fmin_b$band = $&low"
  echo "fmax_b$band = $&high"
  echo "kvco_min_b$band = $&kvco_low"
  echo "kvco_max_b$band = $&kvco_high"
  let b = b + 1
end

* QUADRATURE
reset
alter vbi3 dc = $&vdd_level
alter vbq3 dc = $&vdd_level
alter vc dc = 0.85
tran 0.1p 16n 0 2.8p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran t_i when vi=0 rise=1 td=12n
meas tran t_i2 when vi=0 rise=2 td=12n
meas tran t_q when vq=0 rise=1 td=$&t_i
let iq = 360 * (t_q - t_i) / (t_i2 - t_i)
echo "iq_phase_deg = $&iq"
rusage time
.endc

.end
