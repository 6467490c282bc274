strongarm decisions, delay, kickback and power
.include ../netlists/strongarm.spice

* 19.1 um of res_high_po at 0.35 um is 20 kohm.
.param rsrc_l=19.1
vdd vdd 0 {vdd}

* CLOCK
* 100 MHz from a kit inverter, rising every 10 ns from 5 ns.
vclk clksrc 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
xclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2

* INPUTS
* One decision a cycle, each opposite to the one before so that the latch
* always has to flip: +1, -1, +0.5, -0.5, +1, -0.5, +0.5 and -1 mV.
* The difference changes 4 ns before each rising clock edge.
vdm dm 0 pwl(0 1m 11n 1m 11.01n -1m 21n -1m 21.01n 0.5m 31n 0.5m 31.01n -0.5m
+ 41n -0.5m 41.01n 1m 51n 1m 51.01n -0.5m 61n -0.5m 61.01n 0.5m 71n 0.5m 71.01n -1m)
vcm900 cm900 0 0.9
vcm850 cm850 0 0.85
ep900 sp900 cm900 dm 0 0.5
en900 sn900 cm900 dm 0 -0.5
ep850 sp850 cm850 dm 0 0.5
en850 sn850 cm850 dm 0 -0.5

* 20 KOHM SOURCES
xrp900 sp900 inp900 0 sky130_fd_pr__res_high_po w=0.35 l={rsrc_l}
xrn900 sn900 inn900 0 sky130_fd_pr__res_high_po w=0.35 l={rsrc_l}
xrp850 sp850 inp850 0 sky130_fd_pr__res_high_po w=0.35 l={rsrc_l}
xrn850 sn850 inn850 0 sky130_fd_pr__res_high_po w=0.35 l={rsrc_l}

* SOURCE RESISTANCE AT THIS CORNER
vrsrc vdd rsrc 0
xrsrc rsrc 0 0 sky130_fd_pr__res_high_po w=0.35 l={rsrc_l}

* COMPARATORS
* The 0.9 V one has its own supply for the power figure. Each output is
* loaded by an inverter in place of the logic's flop.
vsup900 vdd vdd900 0
x900 inp900 inn900 clk outp900 outn900 vdd900 0 strongarm
x850 inp850 inn850 clk outp850 outn850 vdd 0 strongarm
xlp900 outp900 0 0 vdd vdd nlp900 sky130_fd_sc_hd__inv_1
xln900 outn900 0 0 vdd vdd nln900 sky130_fd_sc_hd__inv_1
xlp850 outp850 0 0 vdd vdd nlp850 sky130_fd_sc_hd__inv_1
xln850 outn850 0 0 vdd vdd nln850 sky130_fd_sc_hd__inv_1

.ic v(outp900)=0 v(outn900)={vdd} v(outp850)=0 v(outn850)={vdd}
.options method=trap
.tran 5p 80n 0 5p

.control
run
meas tran vsupply find v(vdd) at=50n
let half = vsupply / 2

* DECISIONS AND DELAY
* Expected outp: 1 0 1 0 1 0 1 0.
let wrong = 0
let worst_delay = 0
foreach cm 900 850
  let k = 0
  foreach name p1 m1 p05 m05 p1b m05b p05b m1b
    let k = k + 1
    let tedge = 10n * k - 5n
    let tread = tedge + 4n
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
* Seen at the comparator's inputs behind the 20 kohm sources.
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
