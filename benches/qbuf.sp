qbuf quadrature error at the CMOS outputs with a 0.2 % tank offset
.include ../netlists/bias.spice
.include ../netlists/qvco_core.spice
.include ../netlists/qvco_coils.spice
.include ../netlists/qvco_bias.spice
.include ../netlists/qvco.spice
.include ../netlists/cml_buf.spice
.include ../netlists/cml2cmos.spice
.include ../netlists/div4_tspc.spice
.include ../netlists/duty_det.spice
.include ../netlists/iq_flop.spice
.include ../netlists/iq_dummy.spice

* Band code, vctrl, offset capacitors and the time the offset moves from Q to I, and the
* detector averages at the start as a share of vdd
.param code=0 vstart=0.85 capi=0 capq=0 tswitch=1
.param avg0=0.5 avg90=0.5 avg180=0.5 avg270=0.5

vdd vdd 0 {vdd}
ven en 0 {vdd}

* BIAS
xbias ibias ibcmli ibcmlq ibcp vb0 vb1 vb2 en vdd 0 bias
xcpload ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands in for the pump's input diode

* BAND AND CONTROL
vc vctrl 0 {vstart}
vband0 b0 0 {vdd*(code - 2*floor(code/2))}
vband1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vband2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vband3 b3 0 {vdd*floor(code/8)}

* OSCILLATOR
xvco ip in qp qn vctrl vb0 vb1 vb2 b0 b1 b2 b3 b0 b1 b2 b3 ibias en vdd 0 qvco

* TANK OFFSET
* 0.2 % of the tank capacitance across the Q tank until tswitch, then across the I tank. At band 8
* and tt the same capacitance split from each node to ground moved the error only 0.6 times as
* far, because it also loads the second-harmonic common mode.
vswitch offset_on_i 0 pwl(0 0 {tswitch} 0 {tswitch + 20p} 1)
coffq qp qn c='capq*(1 - v(offset_on_i))'
coffi ip in c='capi*v(offset_on_i)'

* BUFFERS AND CONVERTERS
xbufi ip in cip cin ibcmli vdd 0 cml_buf
xbufq qp qn cqp cqn ibcmlq vdd 0 cml_buf
xconv0 cip cin clk0 0 0 0 0 0 vdd vdd 0 cml2cmos
xconv180 cin cip clk180 0 0 0 0 0 vdd vdd 0 cml2cmos
xconv90 cqp cqn clk90 0 0 0 0 0 vdd vdd 0 cml2cmos
xconv270 cqn cqp clk270 0 0 0 0 0 vdd vdd 0 cml2cmos
xconvdiv cip cin divclk 0 0 0 0 0 vdd vdd 0 cml2cmos
xconvdummy cqp cqn dummyclk 0 0 0 0 0 vdd vdd 0 cml2cmos
cdummy dummyclk 0 18f $ 10 fF of wire and about 8 fF of div4_tspc clock gates
cwdiv divclk 0 10f $ wire
xdiv4 divclk div4 div4b vdd 0 div4_tspc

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
xiq clk0 clk270 clk90 iq_lead vdd 0 iq_flop
xiqdum90 clk90 vdd 0 iq_dummy
xiqdum180 clk180 vdd 0 iq_dummy
xiqdum270 clk270 vdd 0 iq_dummy

* START
* The I tank starts 20 mV off balance and grows I ahead. A start at full swing on one tank alone
* can end Q ahead. The detector averages start near their settled level, because their 12 ns pole
* would otherwise move the phase edges for the whole run. Every run takes a 0.3 fs first step:
* with 0.1 ps the varactor model overflowed (cosh) on the first step in seven of eight slow seeds.
.ic v(ip)=0.86 v(in)=0.84
.ic v(xload0.xdet.n1)={avg0*vdd} v(xload0.avg)={avg0*vdd}
.ic v(xload90.xdet.n1)={avg90*vdd} v(xload90.avg)={avg90*vdd}
.ic v(xload180.xdet.n1)={avg180*vdd} v(xload180.avg)={avg180*vdd}
.ic v(xload270.xdet.n1)={avg270*vdd} v(xload270.avg)={avg270*vdd}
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
save v(ip) v(in) v(qp) v(qn) v(cip) v(cin) v(cqp) v(cqn) v(clk0) v(clk90) v(clk180) v(clk270) v(vctrl) v(vdd)

* SETTINGS
* Search runs start afresh from the operating point and stop once the frequency has been read
* over twindow before tverify, where a start still runs 2 to 5 MHz fast. At 3 ns it ran up to
* 20 MHz fast in some bands only, which picked the wrong band. The case run reads the offset on Q
* at tcase and on I thold later.
* Stops are 'time gt' conditions, deleted once met: 'time =' is passed over when a time point
* falls on it exactly, which happens on a grid of hmax.
* At 6 ps the varactor model's Newton iteration ran out of range in a fast seed.
let hmax = 5e-12
let tverify = 4.5e-9
let tcase = 7e-9
let thold = 3.5e-9
let tq_end = tcase
let tend = tcase + thold
let twindow = 1.2e-9
let kguess = 80e6
let offset_share = 2e-3
let vlow = 0.55
let vhigh = 1.15
let vstart = 0.85
let vmargin = 0.05
let vprobe = 0.25
let ltank = @l.xvco.xcoils.l1[inductance] + @l.xvco.xcoils.l2[inductance]

* The trapezoidal rule runs the tank slow by (w h)^2/12 at the largest step, so each run aims
* that much below its target.
let targets = vector(2)
let targets[0] = 3.0496e9
let targets[1] = 3.20e9
let aims = targets*(1 - (2*pi*targets*hmax)^2/12)

let fit = vector(2)
let share = vector(4)*0 + 0.5
let code = 0
let run = 0
let fnow = 0
let vnow = vstart
let moves = 0
let settled = 0
let target = 0
let aim = 0
let offset = 0
let tank = 0
let vneed = 0
let probed = 0
let slope = 0
echo "" > qbuf_cases.txt

* BAND FIT
* 1/f^2 taken as linear in the band code between band 0 and band 15. The detector averages are
* read on band 0, and every later run starts them at that level.
while run lt 2
  let code = 15*run
  let s0 = share[0]
  let s90 = share[1]
  let s180 = share[2]
  let s270 = share[3]
  alterparam code = $&code
  alterparam vstart = $&vstart
  alterparam capi = 0
  alterparam capq = 0
  alterparam avg0 = $&s0
  alterparam avg90 = $&s90
  alterparam avg180 = $&s180
  alterparam avg270 = $&s270
  delete all
  reset
  stop when time gt $&tverify
  tran 0.03p $&tend 0 $&hmax
  let tstop = time[length(time) - 1]
  let tfrom = tstop - twindow
  meas tran t_first when v(ip)=v(in) rise=1 from=$&tfrom
  meas tran t_third when v(ip)=v(in) rise=3 from=$&tfrom
  meas tran mean0 avg v(clk0) from=$&tfrom to=$&tstop
  meas tran mean90 avg v(clk90) from=$&tfrom to=$&tstop
  meas tran mean180 avg v(clk180) from=$&tfrom to=$&tstop
  meas tran mean270 avg v(clk270) from=$&tfrom to=$&tstop
  let measured = 2/(t_third - t_first)
  let supply = v(vdd)[0]
  set measured = "$&measured"
  set shares = ( "$&mean0" "$&mean90" "$&mean180" "$&mean270" )
  set supply = "$&supply"
  setplot const
  let fit[run] = $measured
  if run eq 0
    let share[0] = $shares[1]/$supply
    let share[1] = $shares[2]/$supply
    let share[2] = $shares[3]/$supply
    let share[3] = $shares[4]/$supply
  end
  let run = run + 1
end
let fband = vector(16)*0
let fband[0] = fit[0]
let fband[15] = fit[1]

* TARGETS
* Each target takes the first band found that reaches it with vctrl inside vlow to vhigh less
* vmargin, at kguess from its frequency at vstart. Until one does, the next band is predicted by
* interpolating 1/f^2 between the nearest bands run on either side, and run afresh. Once two
* neighbouring bands bracket the target and neither reaches it, the nearer one is taken, at most
* four runs a target. The tank capacitance is 1/(w^2 L) of the two tank coils at the target.
while target lt 2
  let aim = aims[target]
  let tank = 1/((2*pi*targets[target])^2*ltank)
  let offset = offset_share*tank
  let moves = -1
  let settled = 0
  let code = -1
  while settled eq 0

    * BRACKET
    let lo = -1
    let hi = 16
    let c = 0
    while c lt 16
      let fc = fband[c]
      if fc gt 0
        if fc ge aim
          let lo = c
        else
          if hi eq 16
            let hi = c
          end
        end
      end
      let c = c + 1
    end

    * NEXT BAND
    if lo lt 0
      let choice = 0
    else
      if hi gt 15
        let choice = 15
      else
        let flo = fband[lo]
        let fhi = fband[hi]
        if hi eq lo + 1
          let choice = lo + ((aim - fhi) lt (flo - aim))
        else
          let choice = floor(lo + (hi - lo)*(1/aim^2 - 1/flo^2)/(1/fhi^2 - 1/flo^2) + 0.5)
          let choice = choice + (lo + 1 - choice)*(choice lt (lo + 1)) - (choice - hi + 1)*(choice gt (hi - 1))
        end
      end
    end
    if choice eq code
      let settled = 1
    end
    if code ge 0
      let vneed = vstart + (aim - fband[code])/kguess
      if (vneed gt (vlow + vmargin))*(vneed lt (vhigh - vmargin))
        let settled = 1
      end
    end
    if moves ge 3
      let settled = 1
    end

    * FRESH RUN
    if settled eq 0
      let code = choice
      let moves = moves + 1
      let s0 = share[0]
      let s90 = share[1]
      let s180 = share[2]
      let s270 = share[3]
      alterparam code = $&code
      alterparam vstart = $&vstart
      alterparam capi = 0
      alterparam capq = 0
      alterparam avg0 = $&s0
      alterparam avg90 = $&s90
      alterparam avg180 = $&s180
      alterparam avg270 = $&s270
      delete all
      reset
      stop when time gt $&tverify
      tran 0.03p $&tend 0 $&hmax
      let tstop = time[length(time) - 1]
      let tfrom = tstop - twindow
      meas tran t_first when v(ip)=v(in) rise=1 from=$&tfrom
      meas tran t_third when v(ip)=v(in) rise=3 from=$&tfrom
      let measured = 2/(t_third - t_first)
      set measured = "$&measured"
      set here = $curplot
      setplot const
      let fnow = $measured
      let fband[code] = fnow
    end
  end

  * VCTRL
  * One step at kguess, or where that step is over vprobe, a run at the first step and a second
  * step on the slope between the two runs, which both read at tverify.
  let fnow = fband[code]
  let vnow = vstart + (aim - fnow)/kguess
  let vnow = vnow - (vnow - vhigh)*(vnow gt vhigh) - (vnow - vlow)*(vnow lt vlow)
  let probed = 0
  if abs(vnow - vstart) gt vprobe
    let probed = 1
    alterparam vstart = $&vnow
    alterparam capi = 0
    alterparam capq = 0
    delete all
    reset
    stop when time gt $&tverify
    tran 0.03p $&tend 0 $&hmax
    let tstop = time[length(time) - 1]
    let tfrom = tstop - twindow
    meas tran t_first when v(ip)=v(in) rise=1 from=$&tfrom
    meas tran t_third when v(ip)=v(in) rise=3 from=$&tfrom
    let measured = 2/(t_third - t_first)
    set measured = "$&measured"
    setplot const
    let slope = ($measured - fnow)/(vnow - vstart)
    if (slope lt 20e6) + (slope gt 300e6)
      let slope = kguess
    end
    let vnow = vnow + (aim - $measured)/slope
    let vnow = vnow - (vnow - vhigh)*(vnow gt vhigh) - (vnow - vlow)*(vnow lt vlow)
  end

  * CASES
  * A run of its own from the operating point, without stops: resuming after a stop at fast
  * sometimes starts from an unconverged point, and the varactor model then fails.
  set probe_text = "$&probed"
  alterparam vstart = $&vnow
  alterparam capi = $&offset
  alterparam capq = $&offset
  alterparam tswitch = $&tq_end
  delete all
  reset
  tran 0.03p $&tend 0 $&hmax
  alterparam tswitch = 1
  if target eq 0
    write qbuf_low.raw v(ip) v(in) v(qp) v(qn) v(cip) v(cin) v(cqp) v(cqn) v(clk0) v(clk90) v(clk180) v(clk270) v(vctrl)
    echo "low $&code $&offset $&tank $&tq_end $&tend $&moves $&hmax" >> qbuf_cases.txt
    echo "low_vctrl_probe = $probe_text"
  else
    write qbuf_high.raw v(ip) v(in) v(qp) v(qn) v(cip) v(cin) v(cqp) v(cqn) v(clk0) v(clk90) v(clk180) v(clk270) v(vctrl)
    echo "high $&code $&offset $&tank $&tq_end $&tend $&moves $&hmax" >> qbuf_cases.txt
    echo "high_vctrl_probe = $probe_text"
  end
  setplot const
  let target = target + 1
end
rusage everything
.endc
.end
