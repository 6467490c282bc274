vctrl ripple from the vctrl monitor, clocked and stopped
.include ../netlists/bias.spice
.include ../netlists/cp.spice
.include ../netlists/lpf.spice
.include ../netlists/vctrl_ref.spice
.include ../netlists/strongarm.spice

.param fref=100e6 monon=1
vdd vdd 0 {vdd}

* BIAS AND IDLE PUMP
* The pump is on and idle as in lock, with its switches steered to the dump side.
ven en 0 {vdd}
xbias bias_vco bias_cmli bias_cmlq ibias vb0 vb1 vb2 en vdd 0 bias
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcpsel0 cpsel0 0 0
vcpsel1 cpsel1 0 {vdd}
xcp up upb dn dnb vctrl ibias en cpsel0 cpsel1 vdd 0 cp

* FILTER, HOLD AND MONITOR
* Connected as in the top level, hold released.
xlpf vctrl 0 lpf
cwvctrl vctrl 0 30f $ wire
vhold hold 0 0
vholdb holdb 0 {vdd}
xvref vctrl hold holdb vlo vmid vhi vdd 0 vctrl_ref
xmonlo vctrl vlo monclk vctrl_lo monlo_n vdd 0 strongarm
xmonhi vctrl vhi monclk vctrl_hi monhi_n vdd 0 strongarm
xflo vctrl_lo 0 0 vdd vdd nlo sky130_fd_sc_hd__inv_1
xfhi vctrl_hi 0 0 vdd vdd nhi sky130_fd_sc_hd__inv_1

* MONITOR CLOCK
* 100 MHz from a kit inverter, or held low when monon = 0.
vclk clksrc 0 pulse({vdd} {vdd*(1-monon)} 5n 50p 50p 4.95n {1/fref})
xclk clksrc 0 0 vdd vdd monclk sky130_fd_sc_hd__clkinv_2

.ic v(vctrl)=0.85 v(xlpf.zero)=0.85

.control
set filetype=binary

foreach state 1 0
  alterparam monon = $state
  reset
  tran 5p 200n 0 50p

  * LAST TEN CYCLES
  let fref = 100e6
  let tend = 200n
  let tstart = tend - 10 / fref
  meas tran vmax max v(vctrl) from=$&tstart to=$&tend
  meas tran vmin min v(vctrl) from=$&tstart to=$&tend
  meas tran vmean avg v(vctrl) from=$&tstart to=$&tend
  let ripple_mv = (vmax - vmin) * 1e3
  set ripple_mv = "$&ripple_mv"
  set vmean = "$&vmean"
  set tstart = "$&tstart"

  * FIRST HARMONIC AND SPUR AT 100 MHZ/V
  linearize v(vctrl)
  let fref = 100e6
  let window = (time ge $tstart) & (time le 200n)
  let phase = 2 * pi * fref * time
  let a1 = 2 * mean(window * v(vctrl) * cos(phase)) / mean(window)
  let b1 = 2 * mean(window * v(vctrl) * sin(phase)) / mean(window)
  let first_mv = sqrt(a1 * a1 + b1 * b1) * 1e3
  let spur = 20 * log10(100e6 * first_mv * 1e-3 / (2 * fref))
  if $state = 1
    echo "ripple_on_mv = $ripple_mv"
    echo "first_on_mv = $&first_mv"
    echo "spur_on_dbc = $&spur"
    echo "vmean_on_v = $vmean"
  else
    echo "ripple_off_mv = $ripple_mv"
    echo "first_off_mv = $&first_mv"
    echo "spur_off_dbc = $&spur"
    echo "vmean_off_v = $vmean"
  end
  destroy all
end
rusage everything
.endc
.end
