.subckt iq_dummy clk vdd vss

* CLOCKED DEVICES
* Pin charge over a cycle depends only on the settled terminal voltages of
* these six devices at the end of each clock phase. In iq_flop rn, xp and xn
* all fall to vss while clk is high and return to vdd while it is low, and rp
* stays at vdd, so one node stands for the first three and rp is the rail.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of iq_flop xtail
xrsn sense clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of xrsn, drain at rn's levels
xrsp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of xrsp, rp holds vdd
xrsxp sense clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of xrsxp
xrsxn sense clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of xrsxn
xeq sense clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of xeq, one side at rn's levels and the other at rp's

* DISCHARGE PATH
xin sense vdd tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the input device, always on

.ends iq_dummy
