iq_flop phase order and aperture
.include ../netlists/iq_flop.spice
.include ../netlists/duty_det.spice

.param per=312.5p tedge=30p lead={per/4} qstart=0
vdd vdd 0 {vdd}

* ONE PHASE
* Kit inverters from a pulse source, the serializer load and the duty detector.
.subckt phase src clk vdd
xdrv1 src 0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_8
xdrv2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_16
xl1 clk 0 0 vdd vdd nc1 sky130_fd_sc_hd__clkinv_2
xl2 clk 0 0 vdd vdd nc2 sky130_fd_sc_hd__clkinv_2
xl3 clk 0 0 vdd vdd nc3 sky130_fd_sc_hd__clkinv_2
cwire clk 0 40f $ wire
xdet clk avg mid vdd 0 duty_det
.ends

* THREE PHASES
* clk90 rises and clk270 falls lead after clk0 rises, so lead = per/4 is I
* ahead, lead = -per/4 is Q ahead, and the sweep moves the crossing of d and
* dref through the edge of clk0. clk180 reaches nothing the flop sees and is
* left out.
v0 s0 0 pulse(0 {vdd} {per} {tedge} {tedge} {per/2-tedge} {per})
v90 s90 0 pulse(0 {vdd} {per+lead} {tedge} {tedge} {per/2-tedge} {per})
v270 s270 0 pulse(0 {vdd} {per/2+lead} {tedge} {tedge} {per/2-tedge} {per})
x0 s0 clk0 vdd phase
x90 s90 clk90 vdd phase
x270 s270 clk270 vdd phase

* FLOP
* q drives an inverter in place of the first flop of the synchroniser.
vflop vdd vflop 0
xdut clk0 clk270 clk90 q vflop 0 iq_flop
xsync q 0 0 vdd vdd qsync sky130_fd_sc_hd__inv_1
.ic v(q)={qstart}

.options method=trap
.tran 3p 2.05n 0 3p

.control
* Vectors made before the first run live in the constant plot, so they are
* still there after each reset.
let half = 0
let q_i_lead = 0
let q_q_lead = 0
let decision = 0
let power = 0
let trial = 0
let lo = 0
let hi = 0
let offlo = 0
let offhi = 0
let off_q_lead = 0
let off_i_lead = 0
let ends_ok = 1
let n = 0
let flip_0 = 0
let flip_1 = 0
let resolution = 0
let qinit = 0

* PHASE ORDER
* Each run starts with q opposite to the expected answer and is read at the
* fifth clk0 edge. The decision time runs from clk0 crossing vdd/2 to rnb
* crossing it. These two runs are also the ends of the aperture sweep.
alterparam lead = 78.125p
alterparam qstart = 0
reset
run
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2
meas tran tclk2 when v(clk0)=$&half rise=2
meas tran tclk5 when v(clk0)=$&half rise=5
meas tran tdec when v(xdut.rnb)=$&half rise=1 from=$&tclk5
let decision = 1e12 * (tdec - tclk5)
let tread = tclk5 + 250p
meas tran qi find v(q) at=$&tread
let q_i_lead = qi gt half
meas tran iflop avg i(vflop) from=$&tclk2 to=$&tclk5
let power = 1e6 * iflop * vsupply
let tfrom = tclk5 - 100p
meas tran tcross when v(clk270)=v(clk90) from=$&tfrom
let off_i_lead = 1e12 * (tcross - tclk5)
alterparam lead = -78.125p
alterparam qstart = $&vsupply
reset
run
meas tran tclk5 when v(clk0)=$&half rise=5
let tread = tclk5 + 250p
meas tran qq find v(q) at=$&tread
let q_q_lead = qq gt half
let tfrom = tclk5 - 100p
meas tran tcross when v(clk270)=v(clk90) from=$&tfrom
let off_q_lead = 1e12 * (tcross - tclk5)
let ends_ok = (q_i_lead eq 1) * (q_q_lead eq 0)
echo "q_i_lead = $&q_i_lead"
echo "q_q_lead = $&q_q_lead"
echo "decision_ps = $&decision"
echo "power_uw = $&power"

* APERTURE
* Bisection on lead between the two phase-order runs, once with q starting
* low and once high, read at the fifth clk0 edge. The flip point is the time
* from clk0 crossing vdd/2 to d and dref crossing each other, at the pins.
foreach start 0 1
  let lo = -78.125p
  let hi = 78.125p
  let offlo = off_q_lead
  let offhi = off_i_lead
  let n = 0
  let qinit = $start * 2 * half
  alterparam qstart = $&qinit
  while n lt 8
    let trial = (lo + hi) / 2
    alterparam lead = $&trial
    reset
    run
    meas tran tclk when v(clk0)=$&half rise=5
    let tfrom = tclk - 100p
    meas tran tcross when v(clk270)=v(clk90) from=$&tfrom
    let tread = tclk + 250p
    meas tran qv find v(q) at=$&tread
    let offset = 1e12 * (tcross - tclk)
    if qv gt half
      let hi = trial
      let offhi = offset
    else
      let lo = trial
      let offlo = offset
    end
    let n = n + 1
  end
  let flip_$start = (offlo + offhi) / 2
  let resolution = offhi - offlo
end
let aperture = max(abs(flip_0), abs(flip_1))
echo "sweep_ends_ok = $&ends_ok"
echo "flip_q_low_ps = $&flip_0"
echo "flip_q_high_ps = $&flip_1"
echo "flip_resolution_ps = $&resolution"
echo "aperture_ps = $&aperture"
rusage
.endc
.end
