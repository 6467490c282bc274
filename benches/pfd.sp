pfd: pulse widths against phase error, reset pulse, path delays, output alignment, static offset, frequency error
.include ../netlists/refbuf.spice
.include ../netlists/pfd.spice
.include ../netlists/bias.spice
.include ../netlists/cp.spice
.include ../netlists/div8_static.spice

* Each reference edge is moved by its cycle's error (e1 to e9, reference delay).
* skew places the nominal zero-error edge on the fb_clk edge at the detector
* pins. The control block corrects it for the corner before the sweep.
.param skew=5942p fclk=0.8e9 release=1n vhold=0.85
.param e1=200p e2=100p e3=50p e4=20p e5=0 e6=-20p e7=-50p e8=-100p e9=-200p
vdd vdd 0 {vdd}
ven en 0 {vdd}

* REFERENCE
* One warm-up cycle, one cycle for each phase error from -200 to +200 ps, then
* plain 100 MHz. 0 to vdd with 200 ps edges, through 50 ohm into 1 pF of pad and wire.
vref src 0 pwl(0 0 {2n+skew} 0 {2.2n+skew} {vdd} {7n+skew} {vdd} {7.2n+skew} 0
+ {12n+skew+e1} 0 {12.2n+skew+e1} {vdd} {17n+skew} {vdd} {17.2n+skew} 0
+ {22n+skew+e2} 0 {22.2n+skew+e2} {vdd} {27n+skew} {vdd} {27.2n+skew} 0
+ {32n+skew+e3} 0 {32.2n+skew+e3} {vdd} {37n+skew} {vdd} {37.2n+skew} 0
+ {42n+skew+e4} 0 {42.2n+skew+e4} {vdd} {47n+skew} {vdd} {47.2n+skew} 0
+ {52n+skew+e5} 0 {52.2n+skew+e5} {vdd} {57n+skew} {vdd} {57.2n+skew} 0
+ {62n+skew+e6} 0 {62.2n+skew+e6} {vdd} {67n+skew} {vdd} {67.2n+skew} 0
+ {72n+skew+e7} 0 {72.2n+skew+e7} {vdd} {77n+skew} {vdd} {77.2n+skew} 0
+ {82n+skew+e8} 0 {82.2n+skew+e8} {vdd} {87n+skew} {vdd} {87.2n+skew} 0
+ {92n+skew+e9} 0 {92.2n+skew+e9} {vdd} {97n+skew} {vdd} {97.2n+skew} 0
+ {102n+skew} 0 {102.2n+skew} {vdd} {107n+skew} {vdd} {107.2n+skew} 0
+ {112n+skew} 0 {112.2n+skew} {vdd} {117n+skew} {vdd} {117.2n+skew} 0
+ {122n+skew} 0 {122.2n+skew} {vdd} {127n+skew} {vdd} {127.2n+skew} 0)
rsrc src pad 50
cpad pad 0 1p
xrefbuf pad ref vdd 0 refbuf
cwref ref 0 20f $ wire, estimated route from the pad buffer

* FEEDBACK
* fb_clk comes from the divide-by-8, clocked at 800 MHz through two kit clock
* inverters and released from reset at 1 ns.
vclk clk_src 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/fclk-30p} {1/fclk})
xc1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkinv_2
xc2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2
vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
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
vhold vctrl 0 {vhold}

* The detector starts idle, both state nodes high and both outputs low. The
* pump's dump node starts at the held voltage, because the keeper slews its
* 1 pF at only 50 uA.
.ic v(xpfd.uqb)={vdd} v(xpfd.dqb)={vdd} v(xcp.dump)={vhold}

.control

* CALIBRATION
* A short run reads the pin error of the warm-up cycle, and skew moves every
* reference edge by that much.
tran 1p 12n 0 1.5p
let half = v(vdd)[0]/2
meas tran t_ref0 when v(ref)=$&half rise=1 from=5n
meas tran t_fb0 when v(fb)=$&half rise=1 from=5n
let skew_corner = 5942e-12 + t_fb0 - t_ref0
set skew_run = "$&skew_corner"
alterparam skew = $&skew_corner
reset
tran 1p 110n 0 1.5p
let half = v(vdd)[0]/2

* PHASE SWEEP
* Widths and errors at 50 % of vdd on the detector pins and outputs.
let errv = vector(9)
let upv = vector(9)
let dnv = vector(9)
let k = 0
foreach tag m200 m100 m50 m20 0 20 50 100 200
  let from = 11n + k*10n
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
  if k = 8
    let up_delay = (up_r - t_ref)*1e12
  end

  * Output crossings from the zero-error cycle.
  if k = 4
    meas tran upb_f when v(upb)=$&half fall=1 from=$&from
    meas tran upb_r when v(upb)=$&half rise=1 from=$&from
    meas tran dnb_f when v(dnb)=$&half fall=1 from=$&from
    meas tran dnb_r when v(dnb)=$&half rise=1 from=$&from
    let skew_up_set = (upb_f - up_r)*1e12
    let skew_up_reset = (upb_r - up_f)*1e12
    let skew_dn_set = (dnb_f - dn_r)*1e12
    let skew_dn_reset = (dnb_r - dn_f)*1e12
  end
  let k = k + 1
end

* SUMMARY
* Gains are the slope of up minus down width against the pin error.
let reset_pulse = (upv[4] + dnv[4])/2
let width_diff = upv[4] - dnv[4]
let path_diff = up_delay - dn_delay
let gain_20 = ((upv[5] - dnv[5]) - (upv[3] - dnv[3]))/(errv[5] - errv[3])
let gain_200 = ((upv[8] - dnv[8]) - (upv[0] - dnv[0]))/(errv[8] - errv[0])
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

* POWER
* One whole zero-error cycle, including the charge into the pump switch gates.
meas tran isup avg i(vsup) from=51n to=61n
let power = isup*v(vdd)[0]*1e6
echo "power_uw = $&power"

* INPUT EDGES
* 10 to 90 % on the detector pins, zero-error cycle.
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran ref_lo when v(ref)=$&lo rise=1 from=51n
meas tran ref_hi when v(ref)=$&hi rise=1 from=51n
meas tran fb_lo when v(fb)=$&lo rise=1 from=51n
meas tran fb_hi when v(fb)=$&hi rise=1 from=51n
let ref_edge = (ref_hi - ref_lo)*1e12
let fb_edge = (fb_hi - fb_lo)*1e12
echo "ref_rise_ps = $&ref_edge"
echo "fb_rise_ps = $&fb_edge"

* STATIC OFFSET
* For each held pump output, the first measured cycle runs at three fixed pin
* errors after the zero-error warm-up cycle, and the net charge into vhold over
* that cycle is read. The offset is the error at which the charge crosses zero,
* interpolated between the two points around the crossing (or extended from
* the pair nearer zero).
foreach mv 550 850 1150
  let vh = $mv/1000
  alterparam vhold = $&vh
  foreach j 0 1 2
    let e = (1 - $j)*10e-12
    alterparam e1 = $&e
    reset
    tran 1p 26n 0 1.5p
    let half = v(vdd)[0]/2
    let t0 = $skew_run + 6n
    let t1 = $skew_run + 16n
    meas tran q_cycle integ i(vhold) from=$&t0 to=$&t1
    meas tran t_ref when v(ref)=$&half rise=1 from=11n
    meas tran t_fb when v(fb)=$&half rise=1 from=11n
    let q_fc = q_cycle*1e15
    let err = (t_fb - t_ref)*1e12
    set q$j = "$&q_fc"
    set err$j = "$&err"
  end
  let qv = vector(3)
  let errv = vector(3)
  let qv[0] = $q0
  let qv[1] = $q1
  let qv[2] = $q2
  let errv[0] = $err0
  let errv[1] = $err1
  let errv[2] = $err2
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
  echo "charge_zero_{$mv}mv_fc = $q1"
  echo "charge_slope_{$mv}mv_fc_per_ps = $&slope"
  echo "static_offset_{$mv}mv_ps = $&offset"
end
alterparam vhold = 0.85
alterparam e1 = 200p

* FREQUENCY ERROR
* The divider clock drops to 720 MHz, so fb_clk runs at 90 MHz. The divider
* is released just after the first reference edge, so the reference leads from
* the first cycle on. Ten fb_clk cycles are averaged from 10 ns.
alterparam fclk = 0.72e9
alterparam release = 8.5n
reset
tran 1p 122n 0 1.5p
meas tran up_avg avg v(up) from=10n to=121.1n
meas tran dn_avg avg v(dn) from=10n to=121.1n
let up_on = 100*up_avg/v(vdd)[0]
let dn_on = 100*dn_avg/v(vdd)[0]
echo "freq_err_up_on_pct = $&up_on"
echo "freq_err_dn_on_pct = $&dn_on"
rusage
.endc
.end
