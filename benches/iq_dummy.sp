iq_dummy clock-pin charge against the iq_flop clock pin
.include ../netlists/iq_flop.spice
.include ../netlists/iq_dummy.spice
.include ../netlists/duty_det.spice

.param per=312.5p tedge=30p
vdd vdd 0 {vdd}

* ONE PHASE
* Kit inverters from a pulse source into the serializer load and a duty detector.
.subckt phase src clk vdd
xdrv1 src 0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_4
xdrv2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_8
xl1 clk 0 0 vdd vdd nc1 sky130_fd_sc_hd__clkinv_2
xl2 clk 0 0 vdd vdd nc2 sky130_fd_sc_hd__clkinv_2
xl3 clk 0 0 vdd vdd nc3 sky130_fd_sc_hd__clkinv_2
cwire clk 0 40f $ wire
xdet clk avg mid vdd 0 duty_det
.ends

* FOUR PHASES, I AHEAD
v0 s0 0 pulse(0 {vdd} {per} {tedge} {tedge} {per/2-tedge} {per})
v90 s90 0 pulse(0 {vdd} {per+per/4} {tedge} {tedge} {per/2-tedge} {per})
v180 s180 0 pulse(0 {vdd} {per+per/2} {tedge} {tedge} {per/2-tedge} {per})
v270 s270 0 pulse(0 {vdd} {per+3*per/4} {tedge} {tedge} {per/2-tedge} {per})
x0 s0 clk0 vdd phase
x90 s90 clk90 vdd phase
x180 s180 clk180 vdd phase
x270 s270 clk270 vdd phase

* FLOP AND DUMMIES
* Zero-volt sources in series with the two measured clock pins.
vpin0 clk0 pin0 0
vpin180 clk180 pin180 0
xiq pin0 clk270 clk90 q vdd 0 iq_flop
xsync q 0 0 vdd vdd qsync sky130_fd_sc_hd__inv_1
xdum90 clk90 vdd 0 iq_dummy
xdum180 pin180 vdd 0 iq_dummy
xdum270 clk270 vdd 0 iq_dummy

.options method=trap
.tran 1p 2.6n 0 1p

.control
run

* CHARGE PER HALF CYCLE
* Each half cycle starts 40 ps before the pin crosses vdd/2, so the whole edge
* and everything that settles after it fall in one window. Both pins are read
* in their first whole cycle after 1.4 ns, once the flop's internal nodes
* repeat from cycle to cycle.
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2
meas tran r0 when v(clk0)=$&half rise=5
meas tran f0 when v(clk0)=$&half fall=5
meas tran n0 when v(clk0)=$&half rise=6
meas tran r180 when v(clk180)=$&half rise=4
meas tran f180 when v(clk180)=$&half fall=4
meas tran n180 when v(clk180)=$&half rise=5
let a0 = r0 - 40p
let b0 = f0 - 40p
let c0 = n0 - 40p
let a180 = r180 - 40p
let b180 = f180 - 40p
let c180 = n180 - 40p
meas tran qr0 integ i(vpin0) from=$&a0 to=$&b0
meas tran qf0 integ i(vpin0) from=$&b0 to=$&c0
meas tran qr180 integ i(vpin180) from=$&a180 to=$&b180
meas tran qf180 integ i(vpin180) from=$&b180 to=$&c180

let ratio_rise = qr180 / qr0
let ratio_fall = qf180 / qf0
let charge_ratio = ratio_rise
if abs(ratio_fall - 1) gt abs(ratio_rise - 1)
  let charge_ratio = ratio_fall
end
let charge_flop_fc = 1e15 * qr0
let charge_dummy_fc = 1e15 * qr180
let charge_flop_fall_fc = 1e15 * qf0
let charge_dummy_fall_fc = 1e15 * qf180
echo "charge_flop_fc = $&charge_flop_fc"
echo "charge_dummy_fc = $&charge_dummy_fc"
echo "charge_flop_fall_fc = $&charge_flop_fall_fc"
echo "charge_dummy_fall_fc = $&charge_dummy_fall_fc"
echo "charge_ratio_rise = $&ratio_rise"
echo "charge_ratio_fall = $&ratio_fall"
echo "charge_ratio = $&charge_ratio"
rusage
.endc
.end
