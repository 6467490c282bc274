.subckt qvco_bias ibias ti tq en vdd vss

* MIRROR
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ takes the 100 uA of ibias_vco at about 0.86 V source-gate
xouti ti ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=100 ad=29 as=29.58 pd=229 ps=233.58 $ 25 diode fingers, 2.5 mA into the I centre tap with about 0.95 V across it
xoutq tq ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=100 ad=29 as=29.58 pd=229 ps=233.58 $ 25 diode fingers, 2.5 mA into the Q centre tap

* ENABLE
xoff ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate to vdd while en is low, only has to beat leakage

.ends qvco_bias
