bias block: currents, taps, power, start-up and enable
.include ../netlists/bias.spice
.include ../netlists/qvco_bias.spice
.include ../netlists/cml_buf.spice
.include ../netlists/cp.spice
.include ../netlists/lpf.spice

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven en 0 dc {vdd} pwl(0 0 1u {vdd} 4u {vdd} 4.01u 0 6u 0 6.01u {vdd})

* DUT
vsupply vdd vbias 0
xdut vco cmli cmlq cp vb0 vb1 vb2 en vbias 0 bias

* LOADS
* ibias_vco feeds the qvco_bias mirror, whose centre taps sit at the tank common mode. The two
* buffers sit at a 1.1 V tank common mode, and the pump idles at code 2 into the loop filter.
* Each tap carries the decoupling capacitor that qvco_core puts on it.
vmvco vcoload vco 0
vcentre centre 0 0.7
xlvco vcoload centre centre en vdd 0 qvco_bias
xdec0 vb0 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdec1 vb1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdec2 vb2 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* TAP KICK
* 40 fC into vb1 at 8 us, about what the four varactor gates on a tap return when the
* oscillation starts.
ikick 0 vb1 pwl(0 0 8u 0 8.0002u 40u 8.001u 40u 8.0012u 0)
vtank tank 0 1.1
vmcmli cmli cmliload 0
xbufi tank tank bufip bufin cmliload vdd 0 cml_buf
vmcmlq cmlq cmlqload 0
xbufq tank tank bufqp bufqn cmlqload vdd 0 cml_buf
vmcp cp cpload 0
xpump 0 vdd 0 vdd vctrl cpload en 0 vdd vdd 0 cp
xfilter vctrl 0 lpf

.control
op
let ivco = i(vmvco)*1e6
let icmli = i(vmcmli)*1e6
let icmlq = i(vmcmlq)*1e6
let icp = i(vmcp)*1e6
let isupply = i(vsupply)*1e6
let delivered = icmli + icmlq + icp
let power = isupply*v(vdd)
let overhead = (isupply - delivered)*v(vdd)
echo "ibias_vco_ua = $&ivco"
echo "ibias_cmli_ua = $&icmli"
echo "ibias_cmlq_ua = $&icmlq"
echo "ibias_cp_ua = $&icp"
let tap0 = v(vb0)
let tap1 = v(vb1)
let tap2 = v(vb2)
echo "vb0_v = $&tap0"
echo "vb1_v = $&tap1"
echo "vb2_v = $&tap2"
echo "supply_uw = $&power"
echo "overhead_uw = $&overhead"
let vco_level = 0.95*ivco
let cp_level = 0.95*icp
set vco_level = "$&vco_level"
set cp_level = "$&cp_level"

tran 2n 8.5u 0 2n
let ivcot = i(vmvco)*1e6
let icpt = i(vmcp)*1e6
let icmlit = i(vmcmli)*1e6
let isupplyt = i(vsupply)*1e6
meas tran start_vco_s when ivcot=$vco_level rise=1
meas tran start_cp_s when icpt=$cp_level rise=1
let start_vco_us = start_vco_s*1e6
let start_cp_us = start_cp_s*1e6
echo "start_vco_us = $&start_vco_us"
echo "start_cp_us = $&start_cp_us"
meas tran ramp_vco_ua find ivcot at=3.9u
meas tran ramp_cp_ua find icpt at=3.9u
meas tran off_vco_ua find ivcot at=5.9u
meas tran off_cmli_ua find icmlit at=5.9u
meas tran off_cp_ua find icpt at=5.9u
meas tran off_supply_ua find isupplyt at=5.9u
meas tran restart_vco_s when ivcot=$vco_level rise=1 from=6.01u
meas tran restart_cp_s when icpt=$cp_level rise=1 from=6.01u
let restart_vco_us = (restart_vco_s - 6.01e-6)*1e6
let restart_cp_us = (restart_cp_s - 6.01e-6)*1e6
echo "restart_vco_us = $&restart_vco_us"
echo "restart_cp_us = $&restart_cp_us"
meas tran final_vco_ua find ivcot at=7.99u

* KICK
meas tran kick_vb1_high max v(vb1) from=8u to=8.5u
meas tran kick_vb1_ref find v(vb1) at=7.99u
meas tran kick_vco_ref find ivcot at=7.99u
meas tran kick_cp_ref find icpt at=7.99u
meas tran kick_cml_ref find icmlit at=7.99u
let dvco = abs(ivcot - kick_vco_ref)
let dcp = abs(icpt - kick_cp_ref)
let dcml = abs(icmlit - kick_cml_ref)
meas tran kick_vco_max max dvco from=8u to=8.5u
meas tran kick_cp_max max dcp from=8u to=8.5u
meas tran kick_cml_max max dcml from=8u to=8.5u
let kick_vb1_mv = 1000*(kick_vb1_high - kick_vb1_ref)
let kick_ibias_vco_pct = 100*kick_vco_max/kick_vco_ref
let kick_ibias_cp_pct = 100*kick_cp_max/kick_cp_ref
let kick_ibias_cml_pct = 100*kick_cml_max/kick_cml_ref
let kick_ibias_max_pct = max(max(kick_ibias_vco_pct, kick_ibias_cp_pct), kick_ibias_cml_pct)
print kick_vb1_mv kick_ibias_vco_pct kick_ibias_cp_pct kick_ibias_cml_pct kick_ibias_max_pct
rusage
.endc
.end
