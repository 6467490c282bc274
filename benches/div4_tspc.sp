div4_tspc: division from 3 to 5 GHz, top frequency and power at 3.2 GHz
.include ../netlists/div4_tspc.spice
.include ../netlists/div8_static.spice

.param fin=3.2e9
vdd vdd 0 {vdd}

* CLOCK DRIVE
* A 30 ps pulse through two kit clock inverters stands in for the divider converter.
vsrc src 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/fin-30p} {1/fin})
xd1 src 0 0 vdd vdd src_b sky130_fd_sc_hd__clkinv_2
xd2 src_b 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4

* DUT AND LOAD
* Separate supplies read the divide-by-4 and the divide-by-8 currents.
vsup4 vdd vdd4 0
vsup8 vdd vdd8 0
xdut clk div4 div4b vdd4 0 div4_tspc
xload div4 fb_clk rstb vdd8 0 div8_static
cwire fb_clk 0 20f $ wire, estimated fb_clk route to the detector

* The divide-by-8 is held in reset for the first nanosecond.
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xr1 rst_src 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1

* Both toggle stages start with their outputs low.
.ic v(xdut.q1)=0 v(xdut.q2)=0

.control
set fmax = 0
set failed = 0
let k = 0
while k < 9
  let f = 3e9 + k*0.25e9
  alterparam fin = $&f
  reset
  let tstop = 60/f
  let tmeas = 20/f
  tran 1p $&tstop 0 2p

  * Swing first, so that a stopped divider fails without a broken measure.
  meas tran outmax max v(div4) from=$&tmeas to=$&tstop
  meas tran outmin min v(div4) from=$&tmeas to=$&tstop
  let ratio = 0
  if (outmax > 0.9*v(vdd)[0]) & (outmin < 0.1*v(vdd)[0])
    meas tran first when v(div4)=0.9 rise=3
    meas tran last when v(div4)=0.9 rise=11
    let ratio = (last - first)*f/8
  end
  let ghz = f/1e9
  let tag = 100*ghz
  echo "div_ratio_$&tag = $&ratio"
  if (abs(ratio - 4) < 0.01) & ($failed = 0)
    set fmax = "$&ghz"
  else
    set failed = 1
  end
  let k = k + 1
end
echo "fmax_ghz = $fmax"

* POWER AT 3.2 GHz
* Averaged over 32 input cycles, one whole output period of the divide-by-8.
alterparam fin = 3.2e9
reset
tran 1p 20n 0 2p
meas tran i4 avg i(vsup4) from=10n to=20n
meas tran i8 avg i(vsup8) from=10n to=20n
let p4 = i4*v(vdd)[0]*1e3
let p8 = i8*v(vdd)[0]*1e3
let ppath = p4 + p8
echo "power_div4_mw = $&p4"
echo "power_div8_mw = $&p8"
echo "power_path_mw = $&ppath"
rusage
.endc
.end
