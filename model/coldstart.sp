donq cold start, fitted model with the logic through d_cosim
* coldstart.inc is written beside this deck for each run. It includes the kit and the cells,
* the behavioural detector and pump, and holds the fitted values, vctrl_ref's hold voltage and
* taps, the oscillator card and the path of the Verilated logic.
.include coldstart.inc
.func on(x) {0.5 * (1 + tanh((x - supply / 2) / 0.05))}
.func trimcode(b5, b4, b3, b2, b1, b0) {(32 * b5 + 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0) / supply}

vdd vdd 0 {supply}

* REFERENCE
* Off chip: a 50 ohm driver with 200 ps edges.
vref refsrc 0 pulse(0 {supply} {tfirst - tedge / 2} {tedge} {tedge} {0.5 / fref - tedge} {1 / fref})
rref refsrc refp 50
cwref refp 0 10f $ wire

* RESET
vrst rstn 0 pwl(0 0 {trelease - 50p} 0 {trelease + 50p} {supply})
viq iq 0 {iq * supply}

* BRIDGES
* The logic's own delay is set on its .model in coldstart.inc, 0.4 ns for its output flops.
.model to_logic adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={supply} out_undef={supply / 2} input_load=1e-15
+ t_rise=100p t_fall=100p
.model decision adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model latch d_dff clk_delay=200p set_delay=200p reset_delay=200p ic=0

ain [refp rstn fbp iq] [d_ref d_rstn d_fb d_iq] to_logic

* LOGIC
* One input and two output vectors, each bit MSB first, as model/cosim/donq_cosim.sv packs them.
alogic [d_ref d_rstn d_fb d_iq d_monlo d_monhi d_duty270 d_duty180 d_duty90 d_duty0]
+ [d_b3 d_b2 d_b1 d_b0 d_sel1 d_sel0 d_vcoen d_divrstb d_hold d_holdb d_pumpen d_monclk d_dutyclk
+ d_lock d_caldone d_calfail d_busy d_iqlead
+ d_t270_5 d_t270_4 d_t270_3 d_t270_2 d_t270_1 d_t270_0 d_t180_5 d_t180_4 d_t180_3 d_t180_2 d_t180_1 d_t180_0
+ d_t90_5 d_t90_4 d_t90_3 d_t90_2 d_t90_1 d_t90_0 d_t0_5 d_t0_4 d_t0_3 d_t0_2 d_t0_1 d_t0_0] donq_logic

acontrol [d_b3 d_b2 d_b1 d_b0 d_sel1 d_sel0 d_vcoen d_divrstb d_hold d_pumpen
+ d_lock d_caldone d_calfail d_busy]
+ [b3 b2 b1 b0 sel1 sel0 vcoen divrstb hold pumpen lock caldone calfail busy] to_analog
atrim [d_t270_5 d_t270_4 d_t270_3 d_t270_2 d_t270_1 d_t270_0 d_t180_5 d_t180_4 d_t180_3 d_t180_2 d_t180_1 d_t180_0
+ d_t90_5 d_t90_4 d_t90_3 d_t90_2 d_t90_1 d_t90_0 d_t0_5 d_t0_4 d_t0_3 d_t0_2 d_t0_1 d_t0_0]
+ [t270_5 t270_4 t270_3 t270_2 t270_1 t270_0 t180_5 t180_4 t180_3 t180_2 t180_1 t180_0
+ t90_5 t90_4 t90_3 t90_2 t90_1 t90_0 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0] to_analog

* MONITOR COMPARATORS
* Each decides vctrl against its vctrl_ref tap on mon_clk's rising edge and holds the result.
vlo vlo 0 {vlo}
vhi vhi 0 {vhi}
amonitor [%vd(vctrl vlo) %vd(vctrl vhi)] [d_above_lo d_above_hi] decision
amonlo d_above_lo d_monclk NULL NULL d_monlo NULL latch
amonhi d_above_hi d_monclk NULL NULL d_monhi NULL latch

* DUTY COMPARATORS
* Each phase's duty is the converter's line against its trim code, less 50 %.
bcode0 code0 0 v = trimcode(v(t0_5), v(t0_4), v(t0_3), v(t0_2), v(t0_1), v(t0_0))
bcode90 code90 0 v = trimcode(v(t90_5), v(t90_4), v(t90_3), v(t90_2), v(t90_1), v(t90_0))
bcode180 code180 0 v = trimcode(v(t180_5), v(t180_4), v(t180_3), v(t180_2), v(t180_1), v(t180_0))
bcode270 code270 0 v = trimcode(v(t270_5), v(t270_4), v(t270_3), v(t270_2), v(t270_1), v(t270_0))
bduty0 duty0 0 v = {duty0_zero} + {duty0_step} * v(code0) - 50
bduty90 duty90 0 v = {duty90_zero} + {duty90_step} * v(code90) - 50
bduty180 duty180 0 v = {duty180_zero} + {duty180_step} * v(code180) - 50
bduty270 duty270 0 v = {duty270_zero} + {duty270_step} * v(code270) - 50
aduty [%v(duty0) %v(duty90) %v(duty180) %v(duty270)] [d_above0 d_above90 d_above180 d_above270] decision
aduty0 d_above0 d_dutyclk NULL NULL d_duty0 NULL latch
aduty90 d_above90 d_dutyclk NULL NULL d_duty90 NULL latch
aduty180 d_above180 d_dutyclk NULL NULL d_duty180 NULL latch
aduty270 d_above270 d_dutyclk NULL NULL d_duty270 NULL latch

* DETECTOR, PUMP AND FILTER
xpfd refp fbp up upb dn dnb vdd 0 pfd_beh
xcp up upb dn dnb vctrl ibias_cp pumpen sel0 sel1 vdd 0 cp_beh i0={icp0} i1={icp1} i2={icp2} i3={icp3}
+ boost={boost} tau={tau}
xlpf vctrl 0 lpf
cload vctrl 0 {vctrl_load} $ varactors, pump output and wire, from the fit

* HOLD
* vctrl_ref's amplifier stands as a switch to the voltage that the corner's own vctrl_ref holds.
* On transistors it took 50 of the 112 s that a run needed.
shold vctrl held hold 0 hold_switch
vheld held 0 {vhold}
.model hold_switch sw vt={supply / 2} vh=0.1 ron=1k roff=1e12

* OSCILLATOR AND DIVIDER
* The divided output stops while the core is quenched or the divider is held in reset.
nvco ip in qp qn div vctrl b0 b1 b2 b3 vdd 0 qvco_fit
bfb fbp 0 v = v(div) * on(v(vcoen)) * on(v(divrstb))

* Cold start: the filter is empty and the detector idle.
.ic v(vctrl)=0 v(xlpf.zero)=0 v(xpfd.u)=0 v(xpfd.d)=0
.options method=trap

.control
save v(refp) v(fbp) v(vctrl) v(lock) v(caldone) v(calfail) v(busy) v(hold) v(vcoen) v(b0) v(b1) v(b2) v(b3) v(code0) v(code90) v(code180) v(code270)
stop when v(caldone) > 0.5
stop when v(calfail) > 0.5
tran $&tmax $&tlimit 0 $&tmax
let tnow = time[length(time) - 1]
if tnow < tlimit
  delete all
  let tend = tnow + tafter
  stop when time > $&tend
  resume
end
let tlast = time[length(time) - 1]
echo "run_end = $&tlast"
rusage time
set filetype=binary
write coldstart.raw
.endc
.end
