strongarm offset, decisions, delay, kickback and power
.include ../netlists/strongarm.spice

* 19.1 um of res_high_po at 0.35 um is 20 kohm.
.param rsrc_l=19.1 seq=1 ofs900=0 ofs550=0
vdd vdd 0 {vdd}

* CLOCK
* 100 MHz from a kit inverter, rising every 10 ns from 5 ns.
vclk clksrc 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
xclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2

* INPUTS
* Each comparator sees a difference of ofs (its threshold, once found) plus seq times dm, at
* the duty detector's common mode (0.9 V) or the low monitor threshold (0.55 V). dm makes one
* decision a cycle, each opposite to the one before: +8, -8, +4, -4, +8, -4, +4 and -8 mV. It
* changes 1.5 ns after each rising clock edge, so that the inputs settle for 8.5 ns.
vdm dm 0 pwl(0 8m 6.5n 8m 6.51n -8m 16.5n -8m 16.51n 4m 26.5n 4m 26.51n -4m
+ 36.5n -4m 36.51n 8m 46.5n 8m 46.51n -4m 56.5n -4m 56.51n 4m 66.5n 4m 66.51n -8m)
bsp900 sp900 0 v={0.9 + (seq*v(dm) + ofs900)/2}
bsn900 sn900 0 v={0.9 - (seq*v(dm) + ofs900)/2}
bsp550 sp550 0 v={0.55 + (seq*v(dm) + ofs550)/2}
bsn550 sn550 0 v={0.55 - (seq*v(dm) + ofs550)/2}

* SOURCES
* 20 kohm and 0.2 pF on each input, the output of duty_det. The monitor's inputs carry 0.9 pF
* or more (C2 and the vctrl_ref taps), so this is the weakest source the comparator sees.
xrp900 sp900 inp900 0 sky130_fd_pr__res_high_po w=0.35 l={rsrc_l}
xrn900 sn900 inn900 0 sky130_fd_pr__res_high_po w=0.35 l={rsrc_l}
xrp550 sp550 inp550 0 sky130_fd_pr__res_high_po w=0.35 l={rsrc_l}
xrn550 sn550 inn550 0 sky130_fd_pr__res_high_po w=0.35 l={rsrc_l}
xcp900 inp900 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn900 inn900 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp550 inp550 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn550 inn550 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SOURCE RESISTANCE AT THIS CORNER
vrsrc vdd rsrc 0
xrsrc rsrc 0 0 sky130_fd_pr__res_high_po w=0.35 l={rsrc_l}

* COMPARATORS
* The 0.9 V one has its own supply for the power figure. Each output is
* loaded by an inverter in place of the logic's flop.
vsup900 vdd vdd900 0
x900 inp900 inn900 clk outp900 outn900 vdd900 0 strongarm
x550 inp550 inn550 clk outp550 outn550 vdd 0 strongarm
xlp900 outp900 0 0 vdd vdd nlp900 sky130_fd_sc_hd__inv_1
xln900 outn900 0 0 vdd vdd nln900 sky130_fd_sc_hd__inv_1
xlp550 outp550 0 0 vdd vdd nlp550 sky130_fd_sc_hd__inv_1
xln550 outn550 0 0 vdd vdd nln550 sky130_fd_sc_hd__inv_1

.ic v(outp900)=0 v(outn900)={vdd} v(outp550)=0 v(outn550)={vdd}
.options method=trap

.control

* OFFSET
* Ten halvings of a 40 mV window for each comparator. Each trial holds its difference for three
* decisions, at 5, 15 and 25 ns, and reads the last at 29 ns, so the threshold includes what the
* comparator and its source keep of the earlier decisions. offset_mv is the one that matters for
* the duty detector; the 0.55 V one shows that the low monitor still resolves.
let low900 = -20m
let high900 = 20m
let low550 = -20m
let high550 = 20m
let try900 = 0
let try550 = 0
let step = 0
alterparam seq = 0
while step lt 10
  let try900 = (low900 + high900) / 2
  let try550 = (low550 + high550) / 2
  alterparam ofs900 = $&try900
  alterparam ofs550 = $&try550
  reset
  tran 5p 30n 0 5p
  let half = v(vdd)[0] / 2
  meas tran dec900 find v(outp900) at=29n
  meas tran dec550 find v(outp550) at=29n
  if dec900 gt half
    let high900 = try900
  else
    let low900 = try900
  end
  if dec550 gt half
    let high550 = try550
  else
    let low550 = try550
  end
  let step = step + 1
end
let offset900 = (low900 + high900) / 2
let offset550 = (low550 + high550) / 2
let offset_mv = 1000 * offset900
let offset_550_mv = 1000 * offset550
echo "offset_mv = $&offset_mv"
echo "offset_550_mv = $&offset_550_mv"

* DECISIONS
* The sequence runs about each comparator's own threshold.
alterparam seq = 1
alterparam ofs900 = $&offset900
alterparam ofs550 = $&offset550
reset
tran 5p 80n 0 5p
meas tran vsupply find v(vdd) at=50n
let half = vsupply / 2

* Expected outp: 1 0 1 0 1 0 1 0.
let wrong = 0
let worst_delay = 0
foreach cm 900 550
  let k = 0
  foreach name p8 m8 p4 m4 p8b m4b p4b m8b
    let k = k + 1
    let tedge = 10n * k - 5n
    let tread = tedge + 4.9n
    let tfrom = tedge - 1n
    meas tran tclk when v(clk)=$&half rise=1 from=$&tfrom
    meas tran tout when v(outp$cm)=$&half cross=1 from=$&tclk
    let delay = 1e12 * (tout - tclk)
    if delay > worst_delay
      let worst_delay = delay
    end
    meas tran vout find v(outp$cm) at=$&tread
    let dec = vout gt half
    let expect = k - 2 * floor(k / 2)
    if dec ne expect
      let wrong = wrong + 1
    end
    echo "dec_{$cm}_{$name} = $&dec"
  end
end
echo "wrong_decisions = $&wrong"
echo "delay_ps = $&worst_delay"

* KICKBACK
* Seen at the comparator's inputs, on 20 kohm and 0.2 pF.
let kcm = (v(inp900) + v(inn900) - v(sp900) - v(sn900)) / 2
let kdiff = v(inp900) - v(inn900) - v(sp900) + v(sn900)
let kick_cm = 1000 * vecmax(abs(kcm))
let kick_diff = 1000 * vecmax(abs(kdiff))
echo "kick_cm_mv = $&kick_cm"
echo "kick_diff_mv = $&kick_diff"
meas tran isrc avg i(vrsrc) from=10n to=80n
let iin = (v(sp900) - v(inp900)) * isrc / vsupply
meas tran qeval integ iin from=45n to=50n
let kick_charge = 1e15 * qeval
echo "kick_charge_fc = $&kick_charge"

* POWER
meas tran isup avg i(vsup900) from=10n to=80n
let power = 1e6 * isup * vsupply
echo "power_uw = $&power"
rusage
.endc
.end
