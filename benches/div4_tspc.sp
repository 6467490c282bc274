div4_tspc: division from 3 to 6 GHz, margin over the top band, power at 3.2 GHz
.include ../netlists/div4_tspc.spice
.include ../netlists/div8_static.spice

vdd vdd 0 {vdd}

* CLOCK DRIVE
* A 30 ps pulse through two kit clock inverters stands in for the divider converter.
vsrc src 0 pulse(0 {vdd} 0.2n 30p 30p 126.25p 312.5p)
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
* The first run is at 3.2 GHz and gives the power, averaged over 32 input
* cycles, one whole output period of the divide-by-8.
tran 1p 15n 0 4p
meas tran i4 avg i(vsup4) from=5n to=15n
meas tran i8 avg i(vsup8) from=5n to=15n
let p4 = i4*v(vdd)[0]*1e3
let p8 = i8*v(vdd)[0]*1e3
let ppath = p4 + p8
echo "power_div4_mw = $&p4"
echo "power_div8_mw = $&p8"
echo "power_path_mw = $&ppath"

* DIVISION AGAINST FREQUENCY
* 3.0 to 6.0 GHz in 0.5 GHz steps, and 4.485 GHz, 1.15 times a 3.9 GHz top
* band. Each point is one run of 32 input cycles with the clock source
* redefined. The ratio is four output periods from the second rising edge
* after 8 input cycles. A divider that stops, or gives fewer than six edges,
* reads as 0, and its measures are expected to fail. fmax_ghz is the last
* step before the first failure.
let vsupply = v(vdd)[0]
set vh = "$&vsupply"
set fmax = 0
set failed = 0
foreach step 0 1 2 3 4 5 6 7
  if $step lt 7
    let f = 3e9 + $step*0.5e9
  else
    let f = 1.15*3.9e9
  end
  let width = 0.5/f - 30p
  let per = 1/f
  let tstop = 32/f
  let tmeas = 8/f
  set width = "$&width"
  set per = "$&per"
  set tstop = "$&tstop"
  set tmeas = "$&tmeas"
  set fs = "$&f"
  alter @vsrc[pulse] = [ 0 $vh 0.2n 30p 30p $width $per ]
  tran 1p $tstop 0 4p

  * Swing first, so that a stopped divider fails without a broken measure.
  meas tran outmax max v(div4) from=$tmeas to=$tstop
  meas tran outmin min v(div4) from=$tmeas to=$tstop
  let ratio = 0
  let half = v(vdd)[0]/2
  let first = 0
  let last = 0
  if (outmax > 0.9*v(vdd)[0]) & (outmin < 0.1*v(vdd)[0])
    meas tran first when v(div4)=$&half rise=2 from=$tmeas
    meas tran last when v(div4)=$&half rise=6 from=$tmeas
  end
  if last > first
    let ratio = (last - first)*$fs/4
  end
  if $step lt 7
    let tag = 100*$fs/1e9
    echo "div_ratio_$&tag = $&ratio"
    if (abs(ratio - 4) < 0.01) & ($failed = 0)
      let ghz = $fs/1e9
      set fmax = "$&ghz"
    else
      set failed = 1
    end
  else
    echo "div_ratio_4485mhz = $&ratio"
  end
end
echo "fmax_ghz = $fmax"
rusage
.endc
.end
