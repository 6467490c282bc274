cml2cmos duty against trim code, delay, edges, power and pulse-centre shift, in the tank buffer chain driven like a tank
.include ../netlists/bias.spice
.include ../netlists/cml_buf.spice
.include ../netlists/cml2cmos.spice
.include ../netlists/duty_det.spice
.include ../netlists/iq_flop.spice
.include ../netlists/div4_tspc.spice

* The tank waveform is the oscillator's at tt as the duty bench read it (runs/duty.tt.txt, seed 1):
* mean of both nodes, fundamental on each node, and the second harmonic that both share.
.param fvco=3.2g rtank=200 code=32
.param tankdc=0.626 tankpeak=0.658 tankcm2=0.151 tankphase2=125.6
vdd vdd 0 {vdd}

* BIAS
* The other outputs go into stand-ins for their own loads, as in the bias bench.
vbiassupply vdd vddbias 0
xbias ibvco ibias ibcmlq ibcp vb0 vb1 vb2 vdd vddbias 0 bias
xlvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xlcmlq ibcmlq ibcmlq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TANK AND BUFFER
* Each node behind 200 ohm, starting where the second harmonic crosses zero, so that the
* coupling capacitors take no common-mode step.
btankp tankp 0 v={tankdc+tankpeak*sin(2*pi*fvco*time+(pi/4-tankphase2*pi/360))+tankcm2*cos(4*pi*fvco*time+pi/2)}
btankn tankn 0 v={tankdc-tankpeak*sin(2*pi*fvco*time+(pi/4-tankphase2*pi/360))+tankcm2*cos(4*pi*fvco*time+pi/2)}
rtankp tankp inp {rtank}
rtankn tankn inn {rtank}
xbuf inp inn outp outn ibias vdd 0 cml_buf

* TRIM
* code sets the trim of clk0, the converter under test. The others stay at mid-scale.
vt0 t0 0 {vdd*(floor(code)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5 0 {vdd*floor(code/32)}
vtrimhi trimhi 0 {vdd}

* CONVERTERS
vconv0 vdd vddconv0 0
xdut outp outn clk0 t0 t1 t2 t3 t4 t5 vddconv0 0 cml2cmos
xconv180 outn outp clk180 0 0 0 0 0 trimhi vdd 0 cml2cmos
xconvdiv outp outn divclk 0 0 0 0 0 trimhi vdd 0 cml2cmos

* PHASE LOADS
* Serializer load, duty detector and, on clk0 only, the iq_flop clock pin.
* The divider's converter drives div4_tspc.
xl0a clk0 0 0 vdd vdd nc0a sky130_fd_sc_hd__clkinv_2
xl0b clk0 0 0 vdd vdd nc0b sky130_fd_sc_hd__clkinv_2
xl0c clk0 0 0 vdd vdd nc0c sky130_fd_sc_hd__clkinv_2
cwire0 clk0 0 40f $ wire
xdet0 clk0 avg0 mid0 vdd 0 duty_det
xiq clk0 vdd 0 iqq vdd 0 iq_flop
xl180a clk180 0 0 vdd vdd nc180a sky130_fd_sc_hd__clkinv_2
xl180b clk180 0 0 vdd vdd nc180b sky130_fd_sc_hd__clkinv_2
xl180c clk180 0 0 vdd vdd nc180c sky130_fd_sc_hd__clkinv_2
cwire180 clk180 0 40f $ wire
xdet180 clk180 avg180 mid180 vdd 0 duty_det
xdiv divclk div4 div4b vdd 0 div4_tspc

* The detectors' averages start where they settle, because their 12 ns pole
* would otherwise load the phases differently from run to run.
.ic v(xdet0.n1)={vdd/2} v(avg0)={vdd/2} v(xdet180.n1)={vdd/2} v(avg180)={vdd/2}
* Each converter's keeper latch starts with pa high and pb low: at DC its input inverters rest
* at their trip points, which leaves the latch's state to the solver (cml2cmos-dc-latch.md).
.ic v(xdut.pa)={vdd} v(xdut.pb)=0
.ic v(xconv180.pa)={vdd} v(xconv180.pb)=0
.ic v(xconvdiv.pa)={vdd} v(xconvdiv.pb)=0

.options method=trap

.control
* Each code is one run of 8 ns from the same start, which lets the coupling settle.
* Figures are taken over the last four whole cycles, by interpolated crossings.
let per = 312.5e-12
foreach c 0 16 31 32 33 48 63
  alterparam code = $c
  reset
  tran 1p 8n 0 1p
  meas tran vsup avg v(vdd) from=6n to=7.25n
  let half = vsup/2
  let lo = 0.1*vsup
  let hi = 0.9*vsup
  let bufdiff = v(outp)-v(outn)

  * clk0 edges and duty
  meas tran r1 when v(clk0)=$&half rise=1 td=6n
  meas tran r2 when v(clk0)=$&half rise=2 td=6n
  meas tran r3 when v(clk0)=$&half rise=3 td=6n
  meas tran r4 when v(clk0)=$&half rise=4 td=6n
  meas tran r5 when v(clk0)=$&half rise=5 td=6n
  meas tran f1 when v(clk0)=$&half fall=1 td=$&r1
  meas tran f2 when v(clk0)=$&half fall=2 td=$&r1
  meas tran f3 when v(clk0)=$&half fall=3 td=$&r1
  meas tran f4 when v(clk0)=$&half fall=4 td=$&r1
  let duty = ((f1+f2+f3+f4)-(r1+r2+r3+r4))/(r5-r1)*100
  let centre = (r1+r2+r3+r4+f1+f2+f3+f4)/8

  * buffer crossings ahead of each clk0 edge
  let tdx = r1-per
  meas tran x1 when bufdiff=0 rise=1 td=$&tdx
  meas tran x2 when bufdiff=0 rise=2 td=$&tdx
  meas tran x3 when bufdiff=0 rise=3 td=$&tdx
  meas tran x4 when bufdiff=0 rise=4 td=$&tdx
  let tdy = f1-per
  meas tran y1 when bufdiff=0 fall=1 td=$&tdy
  meas tran y2 when bufdiff=0 fall=2 td=$&tdy
  meas tran y3 when bufdiff=0 fall=3 td=$&tdy
  meas tran y4 when bufdiff=0 fall=4 td=$&tdy
  let delayrise = ((r1+r2+r3+r4)-(x1+x2+x3+x4))/4*1e12
  let delayfall = ((f1+f2+f3+f4)-(y1+y2+y3+y4))/4*1e12
  let centredelay = (delayrise+delayfall)/2
  echo "duty_pct_c$c = $&duty"

  if $c = 0
    set duty0 = "$&duty"
    set centre0 = "$&centredelay"
  end
  if $c = 31
    set duty31 = "$&duty"
  end
  if $c = 16
    set centre16 = "$&centredelay"
  end
  if $c = 48
    set centre48 = "$&centredelay"
  end
  if $c = 63
    set duty63 = "$&duty"
    set centre63 = "$&centredelay"
  end
  if $c = 33
    set duty33 = "$&duty"
  end
  if $c = 32
    set duty32 = "$&duty"
    echo "delay_rise_ps = $&delayrise"
    echo "delay_fall_ps = $&delayfall"
    echo "delay_centre_ps = $&centredelay"

    * mean of clk0 against its duty at the vdd/2 crossings, which the duty detector sees
    meas tran level avg v(clk0) from=$&r1 to=$&r5
    let edge = 100*level/vsup - duty
    echo "edge_offset_pct = $&edge"

    * edges, 10 to 90 %
    meas tran t10r when v(clk0)=$&lo rise=1 td=6n
    meas tran t90r when v(clk0)=$&hi rise=1 td=$&t10r
    meas tran t90f when v(clk0)=$&hi fall=1 td=6n
    meas tran t10f when v(clk0)=$&lo fall=1 td=$&t90f
    let trise = (t90r-t10r)*1e12
    let tfall = (t10f-t90f)*1e12
    echo "rise_ps = $&trise"
    echo "fall_ps = $&tfall"

    * power of the converter under test, loads charged through it
    meas tran iconv avg i(vconv0) from=6n to=7.25n
    let pconv = iconv*vsup*1e3
    echo "power_mw = $&pconv"

    * clk180 pulse centre against clk0's, less half a cycle
    meas tran s1 when v(clk180)=$&half rise=1 td=$&r1
    meas tran s2 when v(clk180)=$&half rise=2 td=$&r1
    meas tran g1 when v(clk180)=$&half fall=1 td=$&s1
    meas tran g2 when v(clk180)=$&half fall=2 td=$&s1
    let c0mid = (r1+f1+r2+f2)/4
    let c180mid = (s1+g1+s2+g2)/4
    let skew = (c180mid-c0mid-per/2)*1e12
    echo "skew180_ps = $&skew"
  end
end

let stepdown = $duty32 - $duty31
let stepup = $duty33 - $duty32
let shift = $centre63 - $centre0
echo "step_down_pct = $&stepdown"
echo "step_up_pct = $&stepup"
echo "centre_shift_ps = $&shift"
let shiftmid = $centre48 - $centre16
echo "centre_shift_mid_ps = $&shiftmid"
rusage
.endc

.end
