div8_static: division by 8 from 800 MHz, output duty, asynchronous reset and start after release
.include ../netlists/div8_static.spice
.include ../netlists/pfd.spice

.param fin=0.8e9 release=5n assert=72n
vdd vdd 0 {vdd}

* CLOCK DRIVE
* A 30 ps pulse through two kit clock inverters stands in for the divide-by-4 output.
vsrc src 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/fin-30p} {1/fin})
xd1 src 0 0 vdd vdd src_b sky130_fd_sc_hd__clkinv_2
xd2 src_b 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2

* RESET
* rstb is low until release and is asserted again at assert, while out is high.
vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0 {assert} 0 {assert+50p} {vdd})
xr1 rst_src 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1

* DUT AND LOAD
* The detector's reference input is held low, so only its fb input loads fb_clk.
vsup vdd vdd8 0
xdut clk fb_clk rstb vdd8 0 div8_static
cwire fb_clk 0 20f $ wire, estimated fb_clk route to the detector
xpfd 0 fb_clk up upb dn dnb vdd 0 pfd

.control
tran 1p 90n 0 5p

* DIVISION AND DUTY
* Four output periods after the first, from the rising edges at 50 % of vdd.
meas tran rise_a when v(fb_clk)=0.9 rise=2
meas tran fall_a when v(fb_clk)=0.9 fall=2
meas tran rise_b when v(fb_clk)=0.9 rise=6
let ratio = (rise_b - rise_a)*0.8e9/4
let duty = 100*(fall_a - rise_a)*0.8e9/8
echo "div_ratio = $&ratio"
echo "duty_pct = $&duty"

* RESET
meas tran out_in_reset max v(fb_clk) from=0.5n to=5n
meas tran rst_fall when v(rstb)=0.9 fall=1 td=70n
meas tran out_fall when v(fb_clk)=0.9 fall=1 td=71n
meas tran out_after_reset max v(fb_clk) from=73n to=90n
let reset_delay = (out_fall - rst_fall)*1e12
echo "out_in_reset_v = $&out_in_reset"
echo "reset_delay_ps = $&reset_delay"
echo "out_after_reset_v = $&out_after_reset"

* POWER
meas tran isup avg i(vsup) from=$&rise_a to=$&rise_b
let power = isup*v(vdd)[0]*1e6
echo "power_uw = $&power"

* START AFTER RELEASE
* rstb rises at four phases of clk, 1/8, 3/8, 5/8 and 7/8 of a period after a
* rising edge of the clock source. The first period is the first two rising
* edges of out, and the first-edge delay runs from the first rising clk edge
* after the release to the first rising edge of out, both at 50 % of vdd.
* Three whole clk periods plus the ripple delay are expected.
alterparam assert = 40n
foreach eighth 1 3 5 7
  let trel = 5.2n + $eighth*0.125/0.8e9
  alterparam release = $&trel
  reset
  tran 1p 24n 0 5p
  let half = v(vdd)[0]/2
  meas tran rel when v(rstb)=$&half rise=1
  meas tran clk_first when v(clk)=$&half rise=1 from=$&rel
  meas tran out_first when v(fb_clk)=$&half rise=1 from=$&rel
  meas tran out_second when v(fb_clk)=$&half rise=2 from=$&rel
  let first_period = (out_second - out_first)*1e9
  let first_delay = (out_first - clk_first)*1e9
  let first_delay_periods = first_delay*0.8
  let from_release = (out_first - rel)*1e9
  echo "release_{$eighth}_first_period_ns = $&first_period"
  echo "release_{$eighth}_first_edge_delay_ns = $&first_delay"
  echo "release_{$eighth}_first_edge_delay_clk = $&first_delay_periods"
  echo "release_{$eighth}_out_after_release_ns = $&from_release"
end
rusage
.endc
.end
