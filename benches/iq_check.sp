iq_check: the I-lead check at the band and trim codes that the logic holds
.include ../netlists/bias.spice
.include ../netlists/qvco_core.spice
.include ../netlists/qvco_coils.spice
.include ../netlists/qvco_bias.spice
.include ../netlists/qvco.spice
.include ../netlists/cml_buf.spice
.include ../netlists/cml2cmos.spice
.include ../netlists/duty_det.spice
.include ../netlists/iq_flop.spice
.include ../netlists/iq_dummy.spice

* Band and trim codes, from benches/iq_check.py
.param band=8 trim0=32 trim90=32 trim180=32 trim270=32
.param kick_i=0 kick_q=0 kick_q_at=0.1n kick_width=20p

vdd vdd 0 {vdd}
ven en 0 {vdd}

* BIAS
xbias ibias ibcmli ibcmlq ibcp vb0 vb1 vb2 en vdd 0 bias
xcpload ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands in for the pump's input diode

* BAND AND HOLD
vc vctrl 0 {vdd*85/180} $ vctrl_ref's hold tap
vband0 b0 0 {vdd*(band - 2*floor(band/2))}
vband1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 b3 0 {vdd*floor(band/8)}

* TRIM CODES
.subckt trim_pins t0 t1 t2 t3 t4 t5 code=32
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 t5 0 {vdd*floor(code/32)}
.ends trim_pins
xtrim0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim_pins code={trim0}
xtrim90 trim90_0 trim90_1 trim90_2 trim90_3 trim90_4 trim90_5 trim_pins code={trim90}
xtrim180 trim180_0 trim180_1 trim180_2 trim180_3 trim180_4 trim180_5 trim_pins code={trim180}
xtrim270 trim270_0 trim270_1 trim270_2 trim270_3 trim270_4 trim270_5 trim_pins code={trim270}

* OSCILLATOR
xvco ip in qp qn vctrl vb0 vb1 vb2 b0 b1 b2 b3 b0 b1 b2 b3 ibias en vdd 0 qvco

* START
* Kicks of 0.5 V on both tanks, Q a quarter period after I, as the iq bench's i_ahead start.
ikicki in ip pwl(0 0 0.1n 0 {0.1n + 1p} {kick_i/kick_width} {0.1n + kick_width} {kick_i/kick_width} {0.1n + kick_width + 1p} 0)
ikickq qn qp pwl(0 0 {kick_q_at} 0 {kick_q_at + 1p} {kick_q/kick_width} {kick_q_at + kick_width} {kick_q/kick_width} {kick_q_at + kick_width + 1p} 0)

* BUFFERS AND CONVERTERS
xbufi ip in cip cin ibcmli vdd 0 cml_buf
xbufq qp qn cqp cqn ibcmlq vdd 0 cml_buf
xconv0 cip cin clk0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 vdd 0 cml2cmos
xconv180 cin cip clk180 trim180_0 trim180_1 trim180_2 trim180_3 trim180_4 trim180_5 vdd 0 cml2cmos
xconv90 cqp cqn clk90 trim90_0 trim90_1 trim90_2 trim90_3 trim90_4 trim90_5 vdd 0 cml2cmos
xconv270 cqn cqp clk270 trim270_0 trim270_1 trim270_2 trim270_3 trim270_4 trim270_5 vdd 0 cml2cmos

* Divider and dummy converters at code 32, as in the top level
xconvdiv cip cin divclk 0 0 0 0 0 vdd vdd 0 cml2cmos
xconvdummy cqp cqn dummyclk 0 0 0 0 0 vdd vdd 0 cml2cmos
cdiv divclk 0 18f $ 10 fF of wire and about 8 fF of div4_tspc clock gates
cdummy dummyclk 0 18f

* PHASE LOADS
.subckt phase_load clk vdd
xa clk 0 0 vdd vdd na sky130_fd_sc_hd__clkinv_2
xb clk 0 0 vdd vdd nb sky130_fd_sc_hd__clkinv_2
xc clk 0 0 vdd vdd nc sky130_fd_sc_hd__clkinv_2
cwire clk 0 40f $ wire
xdet clk avg mid vdd 0 duty_det
.ends phase_load
xload0 clk0 vdd phase_load
xload90 clk90 vdd phase_load
xload180 clk180 vdd phase_load
xload270 clk270 vdd phase_load

* I-LEADS-Q FLOP
xiq clk0 clk270 clk90 iq_lead vdd 0 iq_flop
xiqdum90 clk90 vdd 0 iq_dummy
xiqdum180 clk180 vdd 0 iq_dummy
xiqdum270 clk270 vdd 0 iq_dummy

* The SR latch starts in the Q-leads state, so a flop that no phase clocks reads 0. clk0 rests
* high at the operating point, where the sense latch sits mid-rail and would take either decision
* by chance, so it starts from the Q-leads decision too (rp low) and a flop that can't overturn
* its last decision reads 0 as well.
.ic v(iq_lead)=0 v(xiq.qb)={vdd} v(xiq.rp)=0 v(xiq.rn)={vdd}
* Each converter's keeper latch starts with pa high and pb low: at DC its input inverters rest
* at their trip points, which leaves the latch's state to the solver (cml2cmos-dc-latch.md).
.ic v(xconv0.pa)={vdd} v(xconv0.pb)=0
.ic v(xconv180.pa)={vdd} v(xconv180.pb)=0
.ic v(xconv90.pa)={vdd} v(xconv90.pb)=0
.ic v(xconv270.pa)={vdd} v(xconv270.pb)=0
.ic v(xconvdiv.pa)={vdd} v(xconvdiv.pb)=0
.ic v(xconvdummy.pa)={vdd} v(xconvdummy.pb)=0

* KLU fails at the first time step of the extracted core, and the sparse solver does not.
.options method=trap sparse itl1=500 gminsteps=0 itl4=40

.control
set noaskquit
set filetype=binary
save v(clk0) v(clk90) v(clk180) v(clk270) v(iq_lead)

* KICKS
* The tank capacitance is taken at 3.2 GHz, which sets the kick size and the quarter period.
let freq = 3.2e9
let ltank = @l.xvco.xcoils.l1[inductance] + @l.xvco.xcoils.l2[inductance]
let charge = 0.5/((2*pi*freq)^2*ltank)
let at_q = 0.1e-9 + 1/(4*freq)
alterparam kick_i = $&charge
alterparam kick_q = $&charge
alterparam kick_q_at = $&at_q
reset

* A first step of 0.3 fs keeps the varactor model out of the Newton failure that 0.1p hits at slow.
tran {first} 12n 0 6p
write iq_check.raw
rusage everything
.endc
.end
