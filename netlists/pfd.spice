.subckt pfd ref fb up upb dn dnb vdd vss

* UP SIDE, ARMING LATCH
* ua is high while the side waits for a ref edge. A reset pulls it low, and it
* re-arms only when ref is low again, so one ref edge sets up at most once.
xunr ua rst vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reset path, overrides xupi when ref is low
xupi ua ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ re-arm has nanoseconds, kept weak against xunr
xuvp uab ua vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xuvn uab ua vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xukp ua uab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to xunr
xukn ua uab uks vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds ua low while ref is high
xuks uks ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper off while ref is low, so xupi re-arms without a fight at ss and -40 C

* UP SIDE, STATE NODE
* uqb falls on a ref edge while armed and rises when the reset disarms the side.
* The small pair on uq holds uqb once ref has fallen.
xupa uqb ua vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reset edge, sets most of the reset delay
xupi2 up2 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
xupu uqb uq up2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
xuni2 uqb ref us2 vss sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ set edge, fast fall of uqb
xunu uqb uq us2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
xuna us2 ua vss vss sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ same as xuni2

* UP SIDE, OUTPUT DRIVERS
* up comes from uqb through three inverters, and upb through an always-on
* transmission gate and two inverters, so each output has a driver of its own.
* The up current reaches out only while upb is low, so upb is sized to fall
* ahead of up's rise and to rise no earlier than up falls.
xuqp uq uqb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ light load on uqb
xuqn uq uqb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on uqb
xucp uc uq vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise of uc at the reset
xucn uc uq vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ narrower than xdcn, slows up's set edge to the down path delay
xubp up uc vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ pump dump switch gate, about 25 fF
xubn up uc vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ reset edge of up
xutn ut vdd uqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of one light inverter
xutp ut vss uqb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay of one light inverter
xuep ue ut vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xucp
xuen ue ut vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xdcn
xufp upb ue vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ pump output switch gate, rising edge held back to up's fall
xufn upb ue vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ early falling edge, up current on before up rises

* DOWN SIDE
* Same latch and state node, driven by fb. The down current reaches out while dn
* is high, and its drivers are skewed so that dn falls and dnb rises early at the
* reset.
xdnr da rst vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xunr
xdpi da fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xupi
xdvp dab da vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xuvp
xdvn dab da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xuvn
xdkp da dab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xukp
xdkn da dab dks vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xukn
xdks dks fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xuks
xdpa dqb da vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xupa
xdpi2 dp2 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xupi2
xdpu dqb dq dp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xupu
xdni2 dqb fb ds2 vss sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ as xuni2
xdnu dqb dq ds2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xunu
xdna ds2 da vss vss sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ as xuna
xdqp dq dqb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as xuqp
xdqn dq dqb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xuqn
xdcp dc dq vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xucp
xdcn dc dq vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ set edge of dn
xdbp dn dc vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ pump output switch gate, about 25 fF
xdbn dn dc vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ early falling edge
xdtn dt vdd dqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xutn
xdtp dt vss dqb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xutp
xdep de dt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xuep
xden de dt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xuen
xdfp dnb de vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pump dump switch gate, early rising edge
xdfn dnb de vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ set edge of dnb

* RESET
* rst rises once both state nodes are low. The two PMOS stacks are swapped,
* so both state nodes see the same load and either may arrive last.
xrn1 rst uqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only has to end the pulse
xrn2 rst dqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only has to end the pulse
xrp1 rs1 uqb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ rising edge of rst, part of the reset delay
xrp2 rst dqb rs1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as xrp1
xrp3 rs2 dqb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as xrp1
xrp4 rst uqb rs2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as xrp1

.ends pfd
