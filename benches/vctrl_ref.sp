vctrl reference: taps, ladder current, hold settling with the loop filter attached
.include ../netlists/vctrl_ref.spice
.include ../netlists/lpf.spice
.include ../netlists/strongarm.spice

.param start = 0

vdd vdd 0 {vdd}

* HOLD DRIVE
* hold and holdb come from the logic through a kit inverter each, asserted at 400 ns.
vholdin holdin 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)
vholdbin holdbin 0 pwl(0 0 400n 0 400.1n {vdd})
xih holdin 0 0 vdd vdd hold sky130_fd_sc_hd__inv_2
xihb holdbin 0 0 vdd vdd holdb sky130_fd_sc_hd__inv_2

* MONITOR
* Both comparators of the vctrl monitor are clocked at 100 MHz for nine cycles, so the
* taps carry their kickback, and then rest in reset through the hold as in a band search.
vclkin clkin 0 pulse({vdd} 0 2.3n 50p 50p 4.95n 10n 9)
xiclk clkin 0 0 vdd vdd mon_clk sky130_fd_sc_hd__inv_2
xmonlo vctrl vlo mon_clk lo_p lo_n vdd 0 strongarm
xmonhi vctrl vhi mon_clk hi_p hi_n vdd 0 strongarm

* DUT AND FILTER
* The 0.25 pF load stands for the varactor wells and pump drains on vctrl until the
* oscillator netlist states them. The filter starts at a rail, C1 included.
vsupply vdd vref 0
xdut vctrl hold holdb vlo vmid vhi vref 0 vctrl_ref
xlpf vctrl 0 lpf
cload vctrl 0 0.25p
.ic v(vctrl)={start} v(xlpf.zero)={start}

.control
* TAPS AND LADDER
op
let tap_lo = v(vlo)
let tap_mid = v(vmid)
let tap_hi = v(vhi)
let ladder = i(vsupply)*1e6
set mid = "$&tap_mid"
echo "vlo_v = $&tap_lo"
echo "vmid_v = $&tap_mid"
echo "vhi_v = $&tap_hi"
echo "ladder_ua = $&ladder"
let power = ladder*v(vdd)
echo "ladder_uw = $&power"

* HOLD SETTLING
* Settling is counted from the hold edge to the last time vctrl leaves a 2 mV band
* around the DC voltage of vmid. The error and the supply current are read 500 to 600 ns
* after the hold edge, several times the settling time.
foreach rail 0 1800
  let start_value = $rail/1000
  alterparam start = $&start_value
  reset
  tran 100p 1u
  let error = abs(v(vctrl) - $mid)
  meas tran last_out when error=0.002 cross=last
  meas tran error_end find error at=0.99u
  meas tran hold_supply avg i(vsupply) from=0.9u to=1u
  meas tran lo_min min v(vlo) from=10n to=95n
  meas tran lo_max max v(vlo) from=10n to=95n
  let settle_ns = (last_out - 400.1e-9)*1e9
  let error_mv = error_end*1000
  let hold_ua = hold_supply*1e6
  let kick_mv = (lo_max - lo_min)*1000
  echo "settle_from_{$rail}mv_ns = $&settle_ns"
  echo "error_end_from_{$rail}mv_mv = $&error_mv"
  echo "hold_supply_from_{$rail}mv_ua = $&hold_ua"
  echo "vlo_kick_from_{$rail}mv_mv = $&kick_mv"
end
rusage everything
.endc
.end
