cml_buf gain, output swing, common mode and power, driven like a tank and loaded by three converters
.include ../netlists/bias.spice
.include ../netlists/cml_buf.spice
.include ../netlists/cml2cmos.spice
.include ../netlists/duty_det.spice
.include ../netlists/iq_flop.spice
.include ../netlists/div4_tspc.spice

.param fvco=3.2g tankcm=1.1 tankswing=0.8 rtank=200
vdd vdd 0 {vdd}

* BIAS
* The other outputs go into stand-ins for their own loads, as in the bias bench.
vbiassupply vdd vddbias 0
xbias ibvco ibias ibcmlq ibcp vb0 vb1 vb2 vdd vddbias 0 bias
xlvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xlcmlq ibcmlq ibcmlq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmeasbias ibias ibiasbuf 0

* TANK
* The tank nodes are stood in for by a sinusoid at the tank common mode behind
* 200 ohm a side. tankswing is the differential peak.
vtankp tankp 0 dc {tankcm} ac 0.5 sin({tankcm} {tankswing/2} {fvco})
vtankn tankn 0 dc {tankcm} ac 0.5 180 sin({tankcm} {tankswing/2} {fvco} 0 0 180)
rtankp tankp inp {rtank}
rtankn tankn inn {rtank}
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

.options method=trap
.tran 1p 4n 0 1p

.control
op
let ibias_ua = i(vmeasbias)*1e6
echo "ibias_ua = $&ibias_ua"

* small-signal gain and input capacitance at the crossing point
ac lin 1 3.2e9 3.2e9
let gainac = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
echo "gain_small_signal = $&gainac"
let cinac = imag(i(vmeasinp)/v(inp))/(2*pi*3.2e9)*1e15
echo "cin_small_signal_ff = $&cinac"

tran 1p 4n 0 1p

* fundamentals over four whole cycles from 2.5 ns
let tstart = 2.5e-9
let tstop = 2.5e-9 + 4/3.2e9
let wt = 2*pi*3.2e9*time
let vdiffout = v(outp)-v(outn)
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

meas tran outpmax max v(outp) from=$&tstart to=$&tstop
meas tran outpmin min v(outp) from=$&tstart to=$&tstop
meas tran outdmax max vdiffout from=$&tstart to=$&tstop
meas tran outdmin min vdiffout from=$&tstart to=$&tstop
meas tran outpavg avg v(outp) from=$&tstart to=$&tstop
meas tran outnavg avg v(outn) from=$&tstart to=$&tstop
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
rusage
.endc

.end
