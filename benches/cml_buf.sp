cml_buf gain, output swing, common mode, input capacitance and power, driven like a tank and loaded by three converters
.include ../netlists/bias.spice
.include ../netlists/cml_buf.spice
.include ../netlists/cml2cmos.spice
.include ../netlists/duty_det.spice
.include ../netlists/iq_flop.spice
.include ../netlists/div4_tspc.spice

* The tank waveform is the oscillator's at tt as the duty bench read it (runs/duty.tt.txt, seed 1):
* mean of both nodes, fundamental on each node, and the second harmonic that both share, with its
* phase to the fundamental. Two more runs move the mean to 0.6 and 1.0 V.
.param fvco=3.2g rtank=200
.param tankdc=0.626 tankpeak=0.658 tankcm2=0.151 tankphase2=125.6
vdd vdd 0 {vdd}

* BIAS
* The other outputs go into stand-ins for their own loads, as in the bias bench.
vbiassupply vdd vddbias 0
xbias ibvco ibias ibcmlq ibcp vb0 vb1 vb2 vdd vddbias 0 bias
xlvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xlcmlq ibcmlq ibcmlq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmeasbias ibias ibiasbuf 0

* TANK
* Each node behind 200 ohm. The run starts where the second harmonic crosses zero, so that the
* coupling capacitors take no common-mode step. ac 0.5 on each side for the small-signal run.
btankp tankp 0 v={tankdc+tankpeak*sin(2*pi*fvco*time+(pi/4-tankphase2*pi/360))+tankcm2*cos(4*pi*fvco*time+pi/2)}
btankn tankn 0 v={tankdc-tankpeak*sin(2*pi*fvco*time+(pi/4-tankphase2*pi/360))+tankcm2*cos(4*pi*fvco*time+pi/2)}
vacp tankpac tankp dc 0 ac 0.5
vacn tanknac tankn dc 0 ac 0.5 180
rtankp tankpac inp {rtank}
rtankn tanknac inn {rtank}
vmeasinp inp inpbuf 0

* DUT
vbufsupply vdd vddbuf 0
xdut inpbuf inn outp outn ibiasbuf vddbuf 0 cml_buf

* CONVERTERS
* clk0, clk180 (inputs swapped) and the divider's converter, all at mid-scale trim.
vtrimhi trimhi 0 {vdd}
xconv0 outp outn clk0 0 0 0 0 0 trimhi vdd 0 cml2cmos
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
.ic v(xconv0.pa)={vdd} v(xconv0.pb)=0
.ic v(xconv180.pa)={vdd} v(xconv180.pb)=0
.ic v(xconvdiv.pa)={vdd} v(xconvdiv.pb)=0

.options method=trap

.control
* Vectors made before the first analysis live in the constant plot and outlast each run.
let per = 312.5e-12
let tstop = 7.5e-9
let tstart = tstop - 4*per
let cmlist = vector(3)
let swinglist = vector(3)
let crosslist = vector(3)

op
let ibias_ua = i(vmeasbias)*1e6
echo "ibias_ua = $&ibias_ua"

* SMALL SIGNAL
* Gain and input capacitance at the balance point, 3.2 GHz.
ac lin 1 3.2e9 3.2e9
let gainac = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
echo "gain_small_signal = $&gainac"
let cinac = imag(i(vmeasinp)/v(inp))/(2*pi*3.2e9)*1e15
echo "cin_small_signal_ff = $&cinac"

* LARGE SIGNAL
* Three runs of 7.5 ns: the measured tank, then its mean at 0.6 V without second harmonic and at
* 1.0 V with 0.34 V of it. Figures over the last four cycles; the coupling settles in about 5 ns.
foreach case 1 2 3
  if $case eq 2
    alterparam tankdc = 0.6
    alterparam tankcm2 = 0
    reset
  end
  if $case eq 3
    alterparam tankdc = 1.0
    alterparam tankcm2 = 0.34
    reset
  end
  tran 1p 7.5n 0 1p

  let vdiffout = v(outp)-v(outn)
  meas tran outpmax max v(outp) from=$&tstart to=$&tstop
  meas tran outpmin min v(outp) from=$&tstart to=$&tstop
  meas tran outpavg avg v(outp) from=$&tstart to=$&tstop
  meas tran outnavg avg v(outn) from=$&tstart to=$&tstop
  meas tran cross1 when vdiffout=0 rise=1 from=$&tstart
  meas tran cross2 when vdiffout=0 fall=1 from=$&cross1
  meas tran cross3 when vdiffout=0 rise=2 from=$&tstart
  let cmlist[$case - 1] = (outpavg+outnavg)/2
  let swinglist[$case - 1] = outpmax-outpmin
  let crosslist[$case - 1] = 100*(cross2-cross1)/(cross3-cross1)

  if $case eq 1
    * fundamentals over the four cycles
    let wt = 2*pi*3.2e9*time
    let vdiffin = v(inp)-v(inn)
    let outs = vdiffout*sin(wt)
    let outc = vdiffout*cos(wt)
    let ins = vdiffin*sin(wt)
    let inc = vdiffin*cos(wt)
    let inps = v(inp)*sin(wt)
    let inpc = v(inp)*cos(wt)
    let iis = i(vmeasinp)*sin(wt)
    let iic = i(vmeasinp)*cos(wt)
    meas tran aos integ outs from=$&tstart to=$&tstop
    meas tran aoc integ outc from=$&tstart to=$&tstop
    meas tran ais integ ins from=$&tstart to=$&tstop
    meas tran aic integ inc from=$&tstart to=$&tstop
    meas tran avs integ inps from=$&tstart to=$&tstop
    meas tran avc integ inpc from=$&tstart to=$&tstop
    meas tran ajs integ iis from=$&tstart to=$&tstop
    meas tran ajc integ iic from=$&tstart to=$&tstop
    let gainls = sqrt(aos^2+aoc^2)/sqrt(ais^2+aic^2)
    echo "gain = $&gainls"

    * input capacitance of inp from the fundamentals of its current and voltage
    let yim = (ajc*avs - ajs*avc)/(avs^2+avc^2)
    let cinls = yim/(2*pi*3.2e9)*1e15
    echo "cin_ff = $&cinls"

    meas tran outdmax max vdiffout from=$&tstart to=$&tstop
    meas tran outdmin min vdiffout from=$&tstart to=$&tstop
    let swing_se = outpmax-outpmin
    let swing_diff = (outdmax-outdmin)/2
    let cm = (outpavg+outnavg)/2
    echo "swing_pp_v = $&swing_se"
    echo "swing_diff_peak_v = $&swing_diff"
    echo "cm_v = $&cm"

    meas tran ibuf avg i(vbufsupply) from=$&tstart to=$&tstop
    meas tran iref avg i(vmeasbias) from=$&tstart to=$&tstop
    meas tran vsupply avg v(vdd) from=$&tstart to=$&tstop
    let pbuf = (ibuf+iref)*vsupply*1e3
    echo "power_mw = $&pbuf"

    meas tran vtail min v(xdut.tail) from=$&tstart to=$&tstop
    echo "tail_min_v = $&vtail"
  end
end

* TANK COMMON MODE
* Largest change between the three runs of the output common mode, of the swing of outp, and of
* the duty at the output's differential crossings.
let cm_spread = 1000*(vecmax(cmlist)-vecmin(cmlist))
let swing_spread = 1000*(vecmax(swinglist)-vecmin(swinglist))
let cross_spread = vecmax(crosslist)-vecmin(crosslist)
echo "cm_spread_mv = $&cm_spread"
echo "swing_spread_mv = $&swing_spread"
echo "cross_duty_spread_pct = $&cross_spread"
rusage
.endc

.end
