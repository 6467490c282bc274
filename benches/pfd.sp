pfd: pulse widths against phase error, reset pulse, path delays, output alignment, static offset, frequency error
.include ../netlists/refbuf.spice
.include ../netlists/pfd.spice
.include ../netlists/bias.spice
.include ../netlists/cp.spice
.include ../netlists/div8_static.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

* REFERENCE
* 0 to vdd with 200 ps edges, through 50 ohm into 1 pF of pad and wire. Each
* rising edge is moved by its cycle's error, the falling edges stay put.
* Cycles 1 to 3 are the static offset points (+10, 0 and -10 ps of reference
* delay) and cycles 4 to 8 the phase sweep (+200, +20, 0, -20 and -200 ps).
* The nominal edge sits on the tt fb_clk edge, and the control block moves
* fb_clk onto it at other corners.
.param skew=3441p
.param e1=10p e2=0 e3=-10p e4=200p e5=20p e6=0 e7=-20p e8=-200p
vref src 0 pwl(0 0 {2n+skew} 0 {2.2n+skew} {vdd} {7n+skew} {vdd} {7.2n+skew} 0
+ {12n+skew+e1} 0 {12.2n+skew+e1} {vdd} {17n+skew} {vdd} {17.2n+skew} 0
+ {22n+skew+e2} 0 {22.2n+skew+e2} {vdd} {27n+skew} {vdd} {27.2n+skew} 0
+ {32n+skew+e3} 0 {32.2n+skew+e3} {vdd} {37n+skew} {vdd} {37.2n+skew} 0
+ {42n+skew+e4} 0 {42.2n+skew+e4} {vdd} {47n+skew} {vdd} {47.2n+skew} 0
+ {52n+skew+e5} 0 {52.2n+skew+e5} {vdd} {57n+skew} {vdd} {57.2n+skew} 0
+ {62n+skew+e6} 0 {62.2n+skew+e6} {vdd} {67n+skew} {vdd} {67.2n+skew} 0
+ {72n+skew+e7} 0 {72.2n+skew+e7} {vdd} {77n+skew} {vdd} {77.2n+skew} 0
+ {82n+skew+e8} 0 {82.2n+skew+e8} {vdd} {87n+skew} {vdd} {87.2n+skew} 0)
rsrc src pad 50
cpad pad 0 1p
xrefbuf pad ref vdd 0 refbuf
cwref ref 0 20f $ wire, estimated route from the pad buffer

* FEEDBACK
* fb_clk comes from the divide-by-8, clocked at 800 MHz through two kit clock
* inverters and released from reset at 1 ns. Both sources are redefined by
* alter in the control block, so no run needs a reset.
vclk clk_src 0 pulse(0 {vdd} 0.2n 30p 30p 595p 1.25n)
xc1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkinv_2
xc2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xr1 rst_src 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1
xdiv8 clk fb rstb vdd 0 div8_static
cwfb fb 0 20f $ wire, estimated fb_clk route

* DUT AND PUMP LOAD
* The pump runs at its 250 uA code (cpsel0 = 0, cpsel1 = 1). Its output is held
* by a source so that the net charge of each cycle can be read. The filter
* would move vctrl by less than 1 mV over one cycle.
* The detector has its own supply source, so that its current can be read.
vsup vdd vddp 0
xpfd ref fb up upb dn dnb vddp 0 pfd
xbias bias_vco bias_cmli bias_cmlq ibias vb0 vb1 vb2 en vdd 0 bias
xcp up upb dn dnb vctrl ibias en 0 vdd vdd 0 cp
vhold vctrl 0 0.85

* The detector starts idle, both state nodes high and both outputs low.
.ic v(xpfd.uqb)={vdd} v(xpfd.dqb)={vdd}

.control
set tmax = "4p"
save v(vdd) v(ref) v(fb) v(up) v(dn) v(upb) v(dnb) i(vhold) i(vsup)

* CALIBRATION
* A short run reads the pin error of the first cycle, and the divider clock
* moves by that much. The shift stays well inside one clock period, so the
* divider's phase against its reset release does not change.
tran 1p 12n 0 $tmax
let half = v(vdd)[0]/2
let vsupply = v(vdd)[0]
set vh = "$&vsupply"
meas tran t_ref0 when v(ref)=$&half rise=1 from=5n
meas tran t_fb0 when v(fb)=$&half rise=1 from=5n
let shift = t_fb0 - t_ref0
if abs(shift) > 0.4n
  echo "pfd bench: fb_clk is more than 0.4 ns off the reference, skew needs a new nominal value"
  quit 1
end
let clk_delay = 0.2e-9 - shift
set clk_td = "$&clk_delay"
set t_first = "$&t_ref0"
alter @vclk[pulse] = [ 0 $vh $clk_td 30p 30p 595p 1.25n ]

* OFFSET AND SWEEP AT 0.85 V
* A run that stops short (timestep too small) must not leave figures behind.
tran 1p 90n 0 $tmax
if time[length(time)-1] < 89.9n
  echo "pfd bench: the 0.85 V run stopped early"
  quit 1
end
let half = v(vdd)[0]/2

* Phase sweep. Widths and errors at 50 % of vdd on the detector pins and outputs.
let errv = vector(5)
let upv = vector(5)
let dnv = vector(5)
let k = 0
foreach tag m200 m20 0 20 200
  let from = $t_first + 34n + k*10n
  meas tran t_ref when v(ref)=$&half rise=1 from=$&from
  meas tran t_fb when v(fb)=$&half rise=1 from=$&from
  meas tran up_r when v(up)=$&half rise=1 from=$&from
  meas tran up_f when v(up)=$&half fall=1 from=$&from
  meas tran dn_r when v(dn)=$&half rise=1 from=$&from
  meas tran dn_f when v(dn)=$&half fall=1 from=$&from
  let err = (t_fb - t_ref)*1e12
  let upw = (up_f - up_r)*1e12
  let dnw = (dn_f - dn_r)*1e12
  let errv[k] = err
  let upv[k] = upw
  let dnv[k] = dnw
  echo "phase_err_{$tag}_ps = $&err"
  echo "up_width_{$tag}_ps = $&upw"
  echo "dn_width_{$tag}_ps = $&dnw"

  * Path delays from the cycles where one input leads by 200 ps.
  if k = 0
    let dn_delay = (dn_r - t_fb)*1e12
  end
  if k = 4
    let up_delay = (up_r - t_ref)*1e12
  end

  * Output crossings, power and input edges from the zero-error cycle.
  if k = 2
    meas tran upb_f when v(upb)=$&half fall=1 from=$&from
    meas tran upb_r when v(upb)=$&half rise=1 from=$&from
    meas tran dnb_f when v(dnb)=$&half fall=1 from=$&from
    meas tran dnb_r when v(dnb)=$&half rise=1 from=$&from
    let skew_up_set = (upb_f - up_r)*1e12
    let skew_up_reset = (upb_r - up_f)*1e12
    let skew_dn_set = (dnb_f - dn_r)*1e12
    let skew_dn_reset = (dnb_r - dn_f)*1e12
    let to = from + 10n
    meas tran isup avg i(vsup) from=$&from to=$&to
    let lo = 0.1*v(vdd)[0]
    let hi = 0.9*v(vdd)[0]
    meas tran ref_lo when v(ref)=$&lo rise=1 from=$&from
    meas tran ref_hi when v(ref)=$&hi rise=1 from=$&from
    meas tran fb_lo when v(fb)=$&lo rise=1 from=$&from
    meas tran fb_hi when v(fb)=$&hi rise=1 from=$&from
  end
  let k = k + 1
end

* Gains are the slope of up minus down width against the pin error.
let reset_pulse = (upv[2] + dnv[2])/2
let width_diff = upv[2] - dnv[2]
let path_diff = up_delay - dn_delay
let gain_20 = ((upv[3] - dnv[3]) - (upv[1] - dnv[1]))/(errv[3] - errv[1])
let gain_200 = ((upv[4] - dnv[4]) - (upv[0] - dnv[0]))/(errv[4] - errv[0])
let power = isup*v(vdd)[0]*1e6
let ref_edge = (ref_hi - ref_lo)*1e12
let fb_edge = (fb_hi - fb_lo)*1e12
echo "reset_pulse_ps = $&reset_pulse"
echo "width_diff_zero_ps = $&width_diff"
echo "up_delay_ps = $&up_delay"
echo "dn_delay_ps = $&dn_delay"
echo "path_diff_ps = $&path_diff"
echo "gain_20 = $&gain_20"
echo "gain_200 = $&gain_200"
echo "skew_up_set_ps = $&skew_up_set"
echo "skew_up_reset_ps = $&skew_up_reset"
echo "skew_dn_set_ps = $&skew_dn_set"
echo "skew_dn_reset_ps = $&skew_dn_reset"
echo "power_uw = $&power"
echo "ref_rise_ps = $&ref_edge"
echo "fb_rise_ps = $&fb_edge"

* STATIC OFFSET
* For each held pump output, the net charge into vhold is read over cycles 1
* to 3, each from 6 ns before its reference edge at the pin to 4 ns after. The
* offset is the pin error at which the charge crosses zero, interpolated
* between the two points around the crossing (or extended from the pair
* nearer zero). The 0.85 V case reuses the run above.
let offset_stop = $t_first + 35n
set offset_stop = "$&offset_stop"
foreach mv 850 550 1150
  if $mv ne 850
    let vo = $mv/1000
    alter vhold dc = $&vo
    tran 1p $offset_stop 0 $tmax
    if time[length(time)-1] < $offset_stop - 0.1n
      echo "pfd bench: the {$mv} mV run stopped early"
      quit 1
    end
  end
  let half = v(vdd)[0]/2
  let qv = vector(3)
  let errv = vector(3)
  foreach j 0 1 2
    let t0 = $t_first + 4n + $j*10n
    let t1 = t0 + 10n
    meas tran q_cycle integ i(vhold) from=$&t0 to=$&t1
    meas tran t_ref when v(ref)=$&half rise=1 from=$&t0
    meas tran t_fb when v(fb)=$&half rise=1 from=$&t0
    let qv[$j] = q_cycle*1e15
    let errv[$j] = (t_fb - t_ref)*1e12
  end
  let lo = 1
  if qv[0]*qv[1] <= 0
    let lo = 0
  else
    if qv[1]*qv[2] > 0
      if abs(qv[0]) < abs(qv[2])
        let lo = 0
      end
    end
  end
  let slope = (qv[lo+1] - qv[lo])/(errv[lo+1] - errv[lo])
  let offset = errv[lo] - qv[lo]/slope
  let q_zero = qv[1]
  echo "charge_zero_{$mv}mv_fc = $&q_zero"
  echo "charge_slope_{$mv}mv_fc_per_ps = $&slope"
  echo "static_offset_{$mv}mv_ps = $&offset"
end
alter vhold dc = 0.85

* FREQUENCY ERROR
* The divider clock drops to 720 MHz, so fb_clk runs at 90 MHz. The divider
* is released just after the first reference edge, so the reference leads from
* the first cycle on. Five fb_clk cycles are averaged from 10 ns.
alter @vclk[pulse] = [ 0 $vh $clk_td 30p 30p 664.4p 1.3889n ]
alter @vrst[pwl] = [ 0 $vh 8.5n $vh 8.55n 0 ]
tran 1p 66n 0 $tmax
if time[length(time)-1] < 65.9n
  echo "pfd bench: the frequency-error run stopped early"
  quit 1
end
meas tran up_avg avg v(up) from=10n to=65.56n
meas tran dn_avg avg v(dn) from=10n to=65.56n
let up_on = 100*up_avg/v(vdd)[0]
let dn_on = 100*dn_avg/v(vdd)[0]
echo "freq_err_up_on_pct = $&up_on"
echo "freq_err_dn_on_pct = $&dn_on"
rusage
.endc
.end
