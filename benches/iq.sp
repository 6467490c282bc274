iq start order of the oscillator, read by iq_flop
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

* Charge and time of the kick on each tank, and the time en falls
.param kick_i=0 kick_i_at=0.1n kick_q=0 kick_q_at=0.1n quench_at=1
.param band=15 kick_width=20p

vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} {quench_at} {vdd} {quench_at + 0.1n} 0)

* BIAS
xbias ibias ibcmli ibcmlq ibcp vb0 vb1 vb2 en vdd 0 bias
xcpload ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands in for the pump's input diode

* BAND AND CONTROL
vc vctrl 0 0.85
vband0 b0 0 {vdd*(band - 2*floor(band/2))}
vband1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 b3 0 {vdd*floor(band/8)}

* OSCILLATOR
xvco ip in qp qn vctrl vb0 vb1 vb2 b0 b1 b2 b3 b0 b1 b2 b3 ibias en vdd 0 qvco

* KICKS
* A charge pulse across a tank at rest leaves it ringing from its peak, so kicks a quarter period
* apart set the order, and a kick on one tank alone favours neither.
ikicki in ip pwl(0 0 {kick_i_at} 0 {kick_i_at + 1p} {kick_i/kick_width} {kick_i_at + kick_width} {kick_i/kick_width} {kick_i_at + kick_width + 1p} 0)
ikickq qn qp pwl(0 0 {kick_q_at} 0 {kick_q_at + 1p} {kick_q/kick_width} {kick_q_at + kick_width} {kick_q/kick_width} {kick_q_at + kick_width + 1p} 0)

* BUFFERS, CONVERTERS AND FLOP
xbufi ip in cip cin ibcmli vdd 0 cml_buf
xbufq qp qn cqp cqn ibcmlq vdd 0 cml_buf
* The converters sit at code 48, where the logic holds them through its I-lead checks.
xconv0 cip cin clk0 0 0 0 0 vdd vdd vdd 0 cml2cmos
xconv90 cqp cqn clk90 0 0 0 0 vdd vdd vdd 0 cml2cmos
xconv270 cqn cqp clk270 0 0 0 0 vdd vdd vdd 0 cml2cmos
.subckt phase_load clk vdd
xa clk 0 0 vdd vdd na sky130_fd_sc_hd__clkinv_2
xb clk 0 0 vdd vdd nb sky130_fd_sc_hd__clkinv_2
xc clk 0 0 vdd vdd nc sky130_fd_sc_hd__clkinv_2
cwire clk 0 40f $ wire
xdet clk avg mid vdd 0 duty_det
.ends phase_load
xload0 clk0 vdd phase_load
xload90 clk90 vdd phase_load
xload270 clk270 vdd phase_load
xiq clk0 clk270 clk90 iq_lead vdd 0 iq_flop
xiqdum90 clk90 vdd 0 iq_dummy
xiqdum270 clk270 vdd 0 iq_dummy
* Each converter's keeper latch starts with pa high and pb low: at DC its input inverters rest
* at their trip points, which leaves the latch's state to the solver (cml2cmos-dc-latch.md).
.ic v(xconv0.pa)={vdd} v(xconv0.pb)=0
.ic v(xconv90.pa)={vdd} v(xconv90.pb)=0
.ic v(xconv270.pa)={vdd} v(xconv270.pb)=0

* KLU fails at the first time step of the extracted core, and the sparse solver does not.
.options method=trap sparse itl1=500 gminsteps=0 itl4=40

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn) v(iq_lead) v(vdd)

* SETTINGS
* Each run lasts trun and is judged over its last tread. The restart that the sequencer makes
* after 80 ns of quench is taken as a fresh start from the operating point with the small kick
* set Q ahead. The bias block's own restart after en rises is not simulated.
let hmax = 6e-12
let trun = 12e-9
let tread = 2e-9
let tcheck = 4e-9
let tquench = 8e-9
let tkick = 0.1e-9
let small = 20e-3
let large = 0.5
let one_tank = 1.0
let ltank = @l.xvco.xcoils.l1[inductance] + @l.xvco.xcoils.l2[inductance]

* STARTS
* Kick across each tank in volts, and its delay in quarter periods: from rest, I ahead, Q ahead,
* in phase and 1 V on the I tank alone, then the restart.
let volts_i = vector(6)*0
let volts_q = vector(6)*0
let delay_i = vector(6)*0
let delay_q = vector(6)*0
let volts_i[0] = small
let volts_i[1] = large
let volts_q[1] = large
let delay_q[1] = 1
let volts_i[2] = large
let volts_q[2] = large
let delay_i[2] = 1
let volts_i[3] = large
let volts_q[3] = large
let volts_i[4] = one_tank
let volts_i[5] = small
let volts_q[5] = small
let delay_i[5] = 1

let wrong = 0
let used = 0
let shown = 0
let residual = 0
let decay = 0
let clears = 1
let quench = 0
let rescued = 0
let quench_at = 1
let start = 0
let kind = 0
let restarts = 0
let ok = 0
let phase = 0
let early = 0
let q_read = 0
let drift = 0
let first = 0
let freq = 0

* BANDS
* The tank capacitance and the quarter period start from 3.2 GHz and are taken from the
* frequency of the rest start once it has run.
foreach band_code 15 00
  alterparam band = $band_code
  let freq = 3.2e9
  let start = 0
  foreach name rest i_ahead q_ahead in_phase one_tank
    let restarts = 0
    let kind = start
    let ok = 0
    while ok eq 0

      * RUN
      * The first Q-ahead start at the first band also shows the quench: en falls at trun and the
      * run goes on for tquench. The swing left then and its decay time give the swing left after
      * the sequencer's 80 ns, which must be under a hundredth of the restart kick for a fresh start
      * to stand for the restart.
      let tank = 1/((2*pi*freq)^2*ltank)
      let charge_i = volts_i[kind]*tank
      let charge_q = volts_q[kind]*tank
      let at_i = tkick + delay_i[kind]/(4*freq)
      let at_q = tkick + delay_q[kind]/(4*freq)
      let quench = (kind eq 2)*(shown eq 0)
      let quench_at = trun*quench + (1 - quench)
      let tfinal = trun + tquench*quench
      alterparam kick_i = $&charge_i
      alterparam kick_q = $&charge_q
      alterparam kick_i_at = $&at_i
      alterparam kick_q_at = $&at_q
      alterparam quench_at = $&quench_at
      reset

      * A first step of 0.3 fs keeps the varactor model out of the Newton failure that 0.1p hits at slow.
      tran 0.03p $&tfinal 0 $&hmax

      * ORDER AND FLOP
      * Q behind I by 90 degrees is I ahead. The flop reads 1 if it holds high over the whole read
      * window, 0 if it holds low and 0.5 if it moves.
      let tnow = trun
      let supply = v(vdd)[0]
      let tfrom = tnow - tread
      let tearly = tnow - tcheck
      meas tran t_i when v(ip)=v(in) rise=1 from=$&tfrom
      meas tran t_i_next when v(ip)=v(in) rise=2 from=$&tfrom
      meas tran t_q when v(qp)=v(qn) rise=1 from=$&t_i
      meas tran t_early when v(ip)=v(in) rise=1 from=$&tearly
      meas tran t_early_next when v(ip)=v(in) rise=2 from=$&tearly
      meas tran t_q_early when v(qp)=v(qn) rise=1 from=$&t_early
      meas tran q_least min v(iq_lead) from=$&tfrom to=$&tnow
      meas tran q_most max v(iq_lead) from=$&tfrom to=$&tnow
      let period = t_i_next - t_i
      let phase_now = 360*(t_q - t_i)/period
      let phase_then = 360*(t_q_early - t_early)/(t_early_next - t_early)
      let f_now = 1/period
      let q_now = (q_least gt supply/2) + 0.5*(q_least le supply/2)*(q_most ge supply/2)
      set results = ( "$&phase_now" "$&phase_then" "$&f_now" "$&q_now" )

      * QUENCH
      if quench eq 1
        let tank_diff = v(ip) - v(in)
        let tend = time[length(time) - 1]
        let tlast = tend - 1e-9
        let tbefore = tend - 2e-9
        let tbefore_from = tbefore - 1e-9
        meas tran late_high max tank_diff from=$&tlast to=$&tend
        meas tran late_low min tank_diff from=$&tlast to=$&tend
        meas tran early_high max tank_diff from=$&tbefore_from to=$&tbefore
        meas tran early_low min tank_diff from=$&tbefore_from to=$&tbefore
        let left = late_high - late_low
        let fall = 2e-9/ln((early_high - early_low)/left)
        set left = ( "$&left" "$&fall" )
      end
      setplot const
      let phase = $results[1]
      let early = $results[2]
      let q_read = $results[4]
      if kind eq 0
        let freq = $results[3]
      end
      let ok = (abs(phase - 90) lt 45)*(q_read eq 1)
      if restarts eq 0
        let first = phase
      end
      if quench eq 1
        let residual = $left[1]
        let decay = $left[2]
        let clears = (decay gt 0)*(residual*exp(-(80e-9 - tquench)/decay) lt small/100)
        let shown = 1
      end

      * RESTART
      if ok eq 0
        if restarts lt 2
          let restarts = restarts + 1
          let kind = 5
        else
          let ok = -1
        end
      end
    end
    let wrong = wrong + (ok lt 0)
    let rescued = rescued + (restarts gt 0)*(ok gt 0)
    let used = used + restarts
    let drift = phase - early
    echo "b{$band_code}_{$name}_first_phase_deg = $&first"
    echo "b{$band_code}_{$name}_phase_deg = $&phase"
    echo "b{$band_code}_{$name}_drift_deg = $&drift"
    echo "b{$band_code}_{$name}_q = $&q_read"
    echo "b{$band_code}_{$name}_restarts = $&restarts"
    let start = start + 1
  end
  let freq_ghz = freq/1e9
  echo "b{$band_code}_freq_ghz = $&freq_ghz"
end
let residual_mv = 1e3*residual
let decay_ns = 1e9*decay
if shown eq 1
  echo "quench_swing_mv = $&residual_mv"
  echo "quench_decay_ns = $&decay_ns"
  echo "quench_clears = $&clears"
end
* A start that only a restart brought to I ahead counts as wrong if the quench does not clear.
let wrong = wrong + rescued*(clears eq 0)
echo "restarts_used = $&used"
echo "wrong_order_starts = $&wrong"
rusage everything
.endc
.end
