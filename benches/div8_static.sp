div8_static: division by 8 from 800 MHz, output duty, asynchronous reset and start after release
.include ../netlists/div8_static.spice
.include ../netlists/pfd.spice

.param fin=0.8e9
vdd vdd 0 {vdd}

* CLOCK DRIVE
* A 30 ps pulse through two kit clock inverters stands in for the divide-by-4 output.
vsrc src 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/fin-30p} {1/fin})
xd1 src 0 0 vdd vdd src_b sky130_fd_sc_hd__clkinv_2
xd2 src_b 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2

* RESET
* rstb is low until 5 ns and is asserted again at 42 ns, while out is high.
vrst rst_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 42n 0 42.05n {vdd})
xr1 rst_src 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1

* DUT AND LOAD
* The detector's reference input is held low, so only its fb input loads fb_clk.
vsup vdd vdd8 0
xdut clk fb_clk rstb vdd8 0 div8_static
cwire fb_clk 0 20f $ wire, estimated fb_clk route to the detector
xpfd 0 fb_clk up upb dn dnb vdd 0 pfd

.control
tran 1p 55n 0 10p

* DIVISION AND DUTY
* Two output periods after the first, from the rising edges at 50 % of vdd.
meas tran rise_a when v(fb_clk)=0.9 rise=2
meas tran fall_a when v(fb_clk)=0.9 fall=2
meas tran rise_b when v(fb_clk)=0.9 rise=4
let ratio = (rise_b - rise_a)*0.8e9/2
let duty = 100*(fall_a - rise_a)*0.8e9/8
echo "div_ratio = $&ratio"
echo "duty_pct = $&duty"

* RESET
meas tran out_in_reset max v(fb_clk) from=0.5n to=5n
meas tran rst_fall when v(rstb)=0.9 fall=1 td=40n
meas tran out_fall when v(fb_clk)=0.9 fall=1 td=41n
meas tran out_after_reset max v(fb_clk) from=43n to=55n
let reset_delay = (out_fall - rst_fall)*1e12
echo "out_in_reset_v = $&out_in_reset"
echo "reset_delay_ps = $&reset_delay"
echo "out_after_reset_v = $&out_after_reset"

* POWER
meas tran isup avg i(vsup) from=$&rise_a to=$&rise_b
let power = isup*v(vdd)[0]*1e6
echo "power_uw = $&power"

* START AFTER RELEASE
* rstb rises 1/8 and 5/8 of a period after a rising edge of the clock source
* (clk high and low), 20 and 5 ps before and 5 and 20 ps after a rising edge
* of clk at the divider pin, and then at the edge of the reset recovery window,
* found by five bisection steps between 100 and 20 ps before that clk edge.
* The first period is the first two rising edges of out. The first-edge delay
* runs from the first rising clk edge after the release to the first rising
* edge of out, in clk periods, about 3.36 when that clk edge is taken and 4.36
* when it is not. Edges are at 50 % of vdd, and clk edges come from the first
* run, because the clock source never changes. Each case is one run with the
* reset source redefined, and every measured value starts at zero, so a
* divider that never toggles reads as a zero period.
let vsupply = v(vdd)[0]
set vh = "$&vsupply"
let half = v(vdd)[0]/2
meas tran src_fall when v(rst_src)=$&half fall=1
meas tran rstb_rise when v(rstb)=$&half rise=1
meas tran clk_edge when v(clk)=$&half rise=1 from=2.5n
let rst_delay = rstb_rise - src_fall
set clk_edge = "$&clk_edge"
set rst_delay = "$&rst_delay"
set period_min = 1e3
set early = -100
set late = -20
foreach case 1 5 120 105 205 220 301 302 303 304 305
  let gap = 0
  if $case lt 100
    set tag = "$case"
    let trel = 1.45n + $case*0.125/0.8e9
  else
    if $case lt 300
      let gap = $case - 100*floor($case/100)
      let gap = gap*(2*floor($case/200) - 1)
      if gap lt 0
        let gap_ps = -gap
        set tag = "m$&gap_ps"
      else
        set tag = "p$&gap"
      end
    else
      let gap = ($early + $late)/2
      set tag = "boundary"
    end
    let trel = $clk_edge + gap*1e-12 - $rst_delay - 25p
  end
  let trel_end = trel + 50p
  set gap = "$&gap"
  set rel = "$&trel"
  set rel_end = "$&trel_end"
  alter @vrst[pwl] = [ 0 $vh $rel $vh $rel_end 0 ]
  tran 1p 20n 0 10p
  let half = v(vdd)[0]/2
  let rel = 0
  let out_first = 0
  let out_second = 0
  meas tran rel when v(rstb)=$&half rise=1
  meas tran out_first when v(fb_clk)=$&half rise=1 from=$&rel
  meas tran out_second when v(fb_clk)=$&half rise=2 from=$&rel
  let clk_next = $clk_edge + 1.25n*ceil((rel - $clk_edge)/1.25n)
  let to_edge = (rel - clk_next)*1e12
  if to_edge lt -625
    let to_edge = to_edge + 1250
  end
  let first_period = (out_second - out_first)*1e9
  let first_delay_periods = (out_first - clk_next)*0.8e9
  if $case lt 300
    echo "release_{$tag}_to_clk_edge_ps = $&to_edge"
    echo "release_{$tag}_first_edge_delay_clk = $&first_delay_periods"
    echo "release_{$tag}_first_period_ns = $&first_period"
  else
    if first_delay_periods gt 3.86
      set late = "$gap"
    else
      set early = "$gap"
    end
  end
  if first_period lt $period_min
    set period_min = "$&first_period"
  end
end
echo "release_boundary_early_ps = $early"
echo "release_boundary_late_ps = $late"
echo "release_period_min_ns = $period_min"
rusage
.endc
.end
