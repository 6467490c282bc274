donq all-transistor loop at lock
.include ../netlists/bias.spice
.include ../netlists/qvco_core.spice
.include ../netlists/qvco_coils.spice
.include ../netlists/qvco_bias.spice
.include ../netlists/qvco.spice
.include ../netlists/cml_buf.spice
.include ../netlists/cml2cmos.spice
.include ../netlists/div4_tspc.spice
.include ../netlists/div8_static.spice
.include ../netlists/refbuf.spice
.include ../netlists/pfd.spice
.include ../netlists/cp.spice
.include ../netlists/lpf.spice
.include ../netlists/vctrl_ref.spice
.include ../netlists/strongarm.spice
.include ../netlists/duty_det.spice
.include ../netlists/iq_flop.spice
.include ../netlists/iq_dummy.spice
.include ../netlists/donq.spice

* PRESET
* Band 8 holds 32 x 96 MHz nearest 0.85 V in the vco bench's settled table of the extracted core.
* The preset is read from that table at 3.0746 GHz, because the 6 ps step here runs the tank
* 0.084 % slower than the bench's 3 ps step (doc/notes/tloop-preset.md).
.param fref=96e6 tedge=200p
.param vpreset=0.917
.param trelease=4n
.param tref=20n

vdd vdd 0 {vdd}

* REFERENCE
* Off chip: a 50 ohm driver with 200 ps edges into the pad and its wire.
vref refsrc 0 pulse(0 {vdd} {tref} {tedge} {tedge} {0.5 / fref - tedge} {1 / fref})
rref refsrc ref_in 50
cpad ref_in 0 1p

* STATIC CONTROLS
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
* Pump code 2, the PUMP reset value of band 8
vcpsel0 cpsel0 0 0
vcpsel1 cpsel1 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vdutyclk duty_clk 0 0
vmonclk mon_clk 0 0
vtrimhigh trimhigh 0 {vdd}
vrstb rstb 0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})

* IP
xip ref_in clk0 clk90 clk180 clk270 fb_clk iq_lead
+ duty0 duty90 duty180 duty270 vctrl_lo vctrl_hi vctrl
+ b0 b1 b2 b3 cpsel0 cpsel1 en en rstb hold holdb duty_clk mon_clk
+ 0 0 0 0 0 trimhigh
+ 0 0 0 0 0 trimhigh
+ 0 0 0 0 0 trimhigh
+ 0 0 0 0 0 trimhigh
+ vdd 0 donq

* SERIALIZER LOADS
xl0a clk0 0 0 vdd vdd nl0a sky130_fd_sc_hd__clkinv_2
xl0b clk0 0 0 vdd vdd nl0b sky130_fd_sc_hd__clkinv_2
xl0c clk0 0 0 vdd vdd nl0c sky130_fd_sc_hd__clkinv_2
cw0 clk0 0 40f $ wire
xl90a clk90 0 0 vdd vdd nl90a sky130_fd_sc_hd__clkinv_2
xl90b clk90 0 0 vdd vdd nl90b sky130_fd_sc_hd__clkinv_2
xl90c clk90 0 0 vdd vdd nl90c sky130_fd_sc_hd__clkinv_2
cw90 clk90 0 40f $ wire
xl180a clk180 0 0 vdd vdd nl180a sky130_fd_sc_hd__clkinv_2
xl180b clk180 0 0 vdd vdd nl180b sky130_fd_sc_hd__clkinv_2
xl180c clk180 0 0 vdd vdd nl180c sky130_fd_sc_hd__clkinv_2
cw180 clk180 0 40f $ wire
xl270a clk270 0 0 vdd vdd nl270a sky130_fd_sc_hd__clkinv_2
xl270b clk270 0 0 vdd vdd nl270b sky130_fd_sc_hd__clkinv_2
xl270c clk270 0 0 vdd vdd nl270c sky130_fd_sc_hd__clkinv_2
cw270 clk270 0 40f $ wire

* The oscillator starts from a 20 mV I-side imbalance, as in the vco bench. A kick of 1 V on the I
* tank alone starts it Q ahead, about 12 % low in frequency, where it stays.
* vctrl starts from its preset on both filter nodes, the detector idle and the dynamic divider
* nodes low.
.ic v(xip.ip)=0.86 v(xip.in)=0.84 v(vctrl)={vpreset} v(xip.xlpf.zero)={vpreset}
.ic v(xip.xpfd.uqb)={vdd} v(xip.xpfd.dqb)={vdd} v(xip.xdiv4.q1)=0 v(xip.xdiv4.q2)=0
* Each converter's keeper latch starts with pa high and pb low: at DC its input inverters rest
* at their trip points, which leaves the latch's state to the solver (cml2cmos-dc-latch.md).
.ic v(xip.xconv0.pa)={vdd} v(xip.xconv0.pb)=0
.ic v(xip.xconv180.pa)={vdd} v(xip.xconv180.pb)=0
.ic v(xip.xconv90.pa)={vdd} v(xip.xconv90.pb)=0
.ic v(xip.xconv270.pa)={vdd} v(xip.xconv270.pb)=0
.ic v(xip.xconvdiv.pa)={vdd} v(xip.xconvdiv.pb)=0
.ic v(xip.xconvdummy.pa)={vdd} v(xip.xconvdummy.pb)=0
* A first step of 0.1 ps keeps the varactor model out of a Newton failure at the start.
* Gmin stepping goes ahead of source stepping. With source stepping alone the first operating
* point failed on changes of a few percent in unrelated devices, and ngspice's transient
* operating point then ran for tens of minutes.
.options klu itl1=500 itl4=40

.control
set filetype=binary
save v(xip.refp) v(fb_clk) v(vctrl) v(iq_lead) v(vdd) i(vdd)

* FIRST PASS
* The reference is held back to tref = 20 ns, after the first feedback edge. Moving tref by the
* measured offset then puts the second pass's first reference edge 0.3 ns ahead of it at the PFD.
tran 0.1p 22n 0 6p
let half = v(vdd)[0] / 2
meas tran first_fb when v(fb_clk)=$&half rise=1
meas tran first_ref when v(xip.refp)=$&half rise=1
let tref_locked = 20n + first_fb - 0.3n - first_ref
let first_fb_ns = first_fb * 1e9
set first_fb_ns = "$&first_fb_ns"
alterparam tref = $&tref_locked
reset

* LOCK RUN
* The loop settles 385 ns after the first reference edge, so 0.85 us holds 44 cycles against the 30
* that lock_tt asks for (58 at 1 us, which took 15 % more time).
tran 0.1p 0.85u 0 6p
let refp = v(xip.refp)
let fbp = v(fb_clk)
write tloop.raw refp fbp vctrl
meas tran supply avg i(vdd) from=0.7979u to=0.85u
let power_mw = -supply * v(vdd)[0] * 1e3
let half = v(vdd)[0] / 2
echo "first_fb_ns = $first_fb_ns"
echo "power_mw = $&power_mw"
let iq_lead_final = v(iq_lead)[length(v(iq_lead)) - 1] gt half
echo "iq_lead_final = $&iq_lead_final"
rusage
.endc
.end
