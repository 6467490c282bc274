duty cycle of the four phases at mid-scale and after the duty SAR's decision sequence
.include ../netlists/bias.spice
.include ../netlists/cml_buf.spice
.include ../netlists/cml2cmos.spice
.include ../netlists/duty_det.spice
.include ../netlists/strongarm.spice
.include ../netlists/iq_flop.spice
.include ../netlists/iq_dummy.spice
.include ../netlists/div4_tspc.spice

.param fvco=3.2g rtank=200
.param tankdc=0.72 tankpeak=0.75 tankcm2=0.22 tankphase2=82
.param code0=32 code90=32 code180=32 code270=32 tclock=1
vdd vdd 0 {vdd}

* BIAS
* The oscillator and pump outputs go into stand-ins for their own loads.
xbias ibvco ibcmli ibcmlq ibcp vb0 vb1 vb2 vdd vdd 0 bias
xlvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xlcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TANKS
* Each tank node is the oscillator's own waveform behind 200 ohm: the mean of both nodes,
* the fundamental, and the second harmonic that both share, as benches/duty.py reads them
* from the oscillator at this corner (the defaults are those of tt). Q lags I by 90 degrees,
* so its second harmonic is in anti-phase. Both start where the second harmonic crosses zero:
* the buffers couple the tank in through MIM, and a common-mode step at the start takes several
* nanoseconds to leave their gate bias. Every run lasts a whole number of cycles, so a run that
* starts from the node voltages of the last one finds the sources where it left them.
bip tip 0 v={tankdc+tankpeak*sin(2*pi*fvco*time+(pi/4-tankphase2*pi/360))+tankcm2*cos(4*pi*fvco*time+pi/2)}
bin tin 0 v={tankdc-tankpeak*sin(2*pi*fvco*time+(pi/4-tankphase2*pi/360))+tankcm2*cos(4*pi*fvco*time+pi/2)}
bqp tqp 0 v={tankdc+tankpeak*sin(2*pi*fvco*time+(pi/4-tankphase2*pi/360)-pi/2)+tankcm2*cos(4*pi*fvco*time-pi/2)}
bqn tqn 0 v={tankdc-tankpeak*sin(2*pi*fvco*time+(pi/4-tankphase2*pi/360)-pi/2)+tankcm2*cos(4*pi*fvco*time-pi/2)}
rip tip ip {rtank}
rin tin in {rtank}
rqp tqp qp {rtank}
rqn tqn qn {rtank}

* BUFFERS
xbufi ip in cip cin ibcmli vdd 0 cml_buf
xbufq qp qn cqp cqn ibcmlq vdd 0 cml_buf

* TRIM CODES
.subckt trim t0 t1 t2 t3 t4 t5 code=32
v0 t0 0 {vdd*(floor(code)-2*floor(code/2))}
v1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
v2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
v3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
v4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
v5 t5 0 {vdd*floor(code/32)}
.ends trim
xtrim0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 trim code={code0}
xtrim90 t90_0 t90_1 t90_2 t90_3 t90_4 t90_5 trim code={code90}
xtrim180 t180_0 t180_1 t180_2 t180_3 t180_4 t180_5 trim code={code180}
xtrim270 t270_0 t270_1 t270_2 t270_3 t270_4 t270_5 trim code={code270}

* CONVERTERS
xconv0 cip cin clk0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 vdd 0 cml2cmos
xconv180 cin cip clk180 t180_0 t180_1 t180_2 t180_3 t180_4 t180_5 vdd 0 cml2cmos
xconv90 cqp cqn clk90 t90_0 t90_1 t90_2 t90_3 t90_4 t90_5 vdd 0 cml2cmos
xconv270 cqn cqp clk270 t270_0 t270_1 t270_2 t270_3 t270_4 t270_5 vdd 0 cml2cmos
xconvdiv cip cin divclk 0 0 0 0 0 vdd vdd 0 cml2cmos
xconvdummy cqp cqn dummyclk 0 0 0 0 0 vdd vdd 0 cml2cmos
cdummy dummyclk 0 18f $ as in the top level
cwdiv divclk 0 10f $ wire
xdiv4 divclk div4 div4b vdd 0 div4_tspc

* PHASE LOADS
* Serializer load, duty detector and its comparator on each phase. The comparator's outputs
* drive an inverter each in place of the logic's flop.
.subckt phase clk avg mid dutyclk q vdd
xl1 clk 0 0 vdd vdd nc1 sky130_fd_sc_hd__clkinv_2
xl2 clk 0 0 vdd vdd nc2 sky130_fd_sc_hd__clkinv_2
xl3 clk 0 0 vdd vdd nc3 sky130_fd_sc_hd__clkinv_2
cwire clk 0 40f $ wire
xdet clk avg mid vdd 0 duty_det
xsa avg mid dutyclk q qb vdd 0 strongarm
xflop q 0 0 vdd vdd nq sky130_fd_sc_hd__inv_1
xflopb qb 0 0 vdd vdd nqb sky130_fd_sc_hd__inv_1
.ends phase
xp0 clk0 avg0 mid0 duty_clk q0 vdd phase
xp90 clk90 avg90 mid90 duty_clk q90 vdd phase
xp180 clk180 avg180 mid180 duty_clk q180 vdd phase
xp270 clk270 avg270 mid270 duty_clk q270 vdd phase
xiq clk0 clk270 clk90 iq_lead vdd 0 iq_flop
xiqsync iq_lead 0 0 vdd vdd niq sky130_fd_sc_hd__inv_1
xiqdum90 clk90 vdd 0 iq_dummy
xiqdum180 clk180 vdd 0 iq_dummy
xiqdum270 clk270 vdd 0 iq_dummy

* DUTY CLOCK
* One rising edge at tclock, high for six cycles (1.9 ns), through a kit inverter. The logic
* holds it high for half a reference cycle; six cycles cover the comparator at slow.
vclk clksrc 0 pwl(0 {vdd} {tclock} {vdd} {tclock+50p} 0 {tclock+1.875n} 0 {tclock+1.925n} {vdd})
xclk clksrc 0 0 vdd vdd duty_clk sky130_fd_sc_hd__clkinv_2

* The averages start near their settled level, so the first run leaves them close.
.ic v(avg0)={vdd/2} v(xp0.xdet.n1)={vdd/2} v(avg90)={vdd/2} v(xp90.xdet.n1)={vdd/2}
.ic v(avg180)={vdd/2} v(xp180.xdet.n1)={vdd/2} v(avg270)={vdd/2} v(xp270.xdet.n1)={vdd/2}
* Each converter's keeper latch starts with pa high and pb low: at DC its input inverters rest
* at their trip points, which leaves the latch's state to the solver (cml2cmos-dc-latch.md).
.ic v(xconv0.pa)={vdd} v(xconv0.pb)=0
.ic v(xconv180.pa)={vdd} v(xconv180.pb)=0
.ic v(xconv90.pa)={vdd} v(xconv90.pb)=0
.ic v(xconv270.pa)={vdd} v(xconv270.pb)=0
.ic v(xconvdiv.pa)={vdd} v(xconvdiv.pb)=0
.ic v(xconvdummy.pa)={vdd} v(xconvdummy.pb)=0
* KLU fails at the first time step of the extracted core, and the sparse solver does not.
.options method=trap sparse

.control
* Each decision loads decide.sp, which includes this deck (run.sp in the run folder) and then
* the last run's node voltages as .ic lines, which ngspice takes over this deck's own .ic lines
* because they come later. This block then does nothing in that pass.
if $?continuing
  echo "continuation of the duty trim"
else
set continuing = 1

* Vectors made here live in the constant plot and keep their values across runs.
let per = 312.5e-12
let half = 0
let tend = 0
let tread = 0
let tcheck = 0
let round = 1
let weight = 32
let unresolved = 0
let failed = 0
let value = 0
let bitlevel = 0
foreach p 0 90 180 270
  let code_$p = 32
  let kept_$p = 0
  let duty_$p = 0
  let raw_$p = 0
  let edge_$p = 0
  let avgic_$p = 0
  let n1ic_$p = 0
  let midic_$p = 0
  let m1ic_$p = 0
end

* START AT MID-SCALE
* 48 cycles let the buffers' and converters' coupling settle from the operating point. With 24
* the Q phases at slow still read up to 1.5 % of duty off, enough to set the first trim bit wrong.
let tend = 48 * per
tran 1p $&tend 0 5p
let half = v(vdd)[0] / 2
if time[length(time) - 1] lt tend - 1e-12
  let failed = 1
end

* The midpoint holds the divider's own output until the comparator is first clocked.
foreach p 0 90 180 270
  let midic_$p = v(mid$p)[0]
  let m1ic_$p = v(xp{$p}.xdet.m1)[0]
end

while round le 7

  * DUTY AND SETTLED AVERAGE
  * Duty at the vdd/2 crossings and mean of the phase over the last four cycles. The mean is
  * what the RC average settles to. avg and n1 start the next run at that mean plus their
  * present ripple, taken about a straight line through the last two cycles' means.
  let last = length(time) - 1
  foreach p 0 90 180 270
    let start = tend - 5.5 * per
    meas tran rise1 when v(clk$p)=$&half rise=1 from=$&start
    meas tran rise5 when v(clk$p)=$&half rise=5 from=$&start
    meas tran level avg v(clk$p) from=$&rise1 to=$&rise5
    let k = 1
    let high = 0
    while k le 4
      meas tran risek when v(clk$p)=$&half rise=$&k from=$&start
      meas tran fallk when v(clk$p)=$&half fall=1 from=$&risek
      let high = high + fallk - risek
      let k = k + 1
    end
    let duty_$p = 100 * high / (rise5 - rise1)
    let edge_$p = 100 * level / (2 * half) - duty_$p
    let t0 = tend - 2 * per
    let t1 = tend - per
    meas tran avgfirst avg v(avg$p) from=$&t0 to=$&t1
    meas tran avgsecond avg v(avg$p) from=$&t1 to=$&tend
    meas tran n1first avg v(xp{$p}.xdet.n1) from=$&t0 to=$&t1
    meas tran n1second avg v(xp{$p}.xdet.n1) from=$&t1 to=$&tend
    let avgic_$p = level + v(avg$p)[last] - 1.5 * avgsecond + 0.5 * avgfirst
    let n1ic_$p = level + v(xp{$p}.xdet.n1)[last] - 1.5 * n1second + 0.5 * n1first
  end
  if round eq 1
    foreach p 0 90 180 270
      let raw_$p = duty_$p
    end
  end
  if round eq 7
    break
  end
  wrnodev phases.ic

  * DECISION
  * avg, n1 and the midpoint start settled for the present code. The comparator is clocked
  * one cycle in and read just after its clock falls, as its latch holds it for the logic.
  * The next code then runs for ten cycles, because the converter's trim settles with a
  * 0.25 ns pole behind its amplifier and needs about six cycles to come within 0.05 %.
  echo "continuation" > decide.sp
  echo ".include run.sp" >> decide.sp
  echo ".include phases.ic" >> decide.sp
  echo ".param code0=$&code_0 code90=$&code_90 code180=$&code_180 code270=$&code_270 tclock=312.5p" >> decide.sp
  foreach p 0 90 180 270
    let value = avgic_$p
    echo ".ic v(avg$p)=$&value" >> decide.sp
    let value = n1ic_$p
    echo ".ic v(xp{$p}.xdet.n1)=$&value" >> decide.sp
    let value = midic_$p
    echo ".ic v(mid$p)=$&value" >> decide.sp
    let value = m1ic_$p
    echo ".ic v(xp{$p}.xdet.m1)=$&value" >> decide.sp
  end
  echo ".end" >> decide.sp
  source decide.sp
  let tread = 8 * per
  let tend = 18 * per
  delete all
  stop when time > $&tread
  tran 1p $&tend 0 5p uic
  delete all
  if time[length(time) - 1] lt tread
    let failed = 1
  end

  * A bit is kept when its comparator reads the duty below 50 %. A comparator that has not
  * resolved before its clock falls is counted.
  let last = length(time) - 1
  let tcheck = 7 * per
  foreach p 0 90 180 270
    meas tran qbefore find v(q$p) at=$&tcheck
    meas tran qbbefore find v(xp{$p}.qb) at=$&tcheck
    if abs(qbefore - qbbefore) lt 1.6 * half
      let unresolved = unresolved + 1
    end
    if v(q$p)[last] lt half
      let kept_$p = code_$p
    end
  end

  * NEXT CODE
  * The run goes on with the next trial code, or with the result after the last bit.
  let weight = floor(weight / 2)
  foreach p 0 90 180 270
    let code_$p = kept_$p + weight
    let value = code_$p
    let bitlevel = 2 * half * (value - 2 * floor(value / 2))
    alter v.xtrim{$p}.v0 dc = $&bitlevel
    let bitlevel = 2 * half * (floor(value / 2) - 2 * floor(value / 4))
    alter v.xtrim{$p}.v1 dc = $&bitlevel
    let bitlevel = 2 * half * (floor(value / 4) - 2 * floor(value / 8))
    alter v.xtrim{$p}.v2 dc = $&bitlevel
    let bitlevel = 2 * half * (floor(value / 8) - 2 * floor(value / 16))
    alter v.xtrim{$p}.v3 dc = $&bitlevel
    let bitlevel = 2 * half * (floor(value / 16) - 2 * floor(value / 32))
    alter v.xtrim{$p}.v4 dc = $&bitlevel
    let bitlevel = 2 * half * floor(value / 32)
    alter v.xtrim{$p}.v5 dc = $&bitlevel
  end
  resume
  if time[length(time) - 1] lt tend - 1e-12
    let failed = 1
  end
  let round = round + 1
end

* FIGURES
* A run that stopped short prints no duty, so the rows read it as not measured.
if failed eq 0
  foreach p 0 90 180 270
    let value = raw_$p
    echo "duty_raw_pct = $&value"
  end
  foreach p 0 90 180 270
    let value = duty_$p
    echo "duty_trim_pct = $&value"
  end
  foreach p 0 90 180 270
    let value = kept_$p
    echo "trim_code_$p = $&value"
  end
  * Mean of the phase less its crossing duty at the final code, which the midpoint allows for.
  foreach p 0 90 180 270
    let value = edge_$p
    echo "edge_offset_pct = $&value"
  end
  echo "unresolved_decisions = $&unresolved"
else
  echo "Error: a duty trim run stopped before its end"
end
rusage everything
end
.endc
.end
