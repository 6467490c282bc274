.subckt qvco_core ip in qp qn si sq vctrl vb0 vb1 vb2 bi0 bi1 bi2 bi3 bq0 bq1 bq2 bq3 en vdd vss

* SWITCHING PAIRS
xmi1 ip in si vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ narrow so that 2.6 mA needs enough gate drive to hold the tank near 0.7 V, where cml_buf is biased
xmi2 in ip si vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ same as xmi1
xmq1 qp qn sq vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ same as xmi1
xmq2 qn qp sq vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ same as xmi1

* DIRECTIVITY
* Q drives the I tank in phase and I drives the Q tank inverted, which favours I ahead of Q.
* They are 0.7 of the pair's W/L, not 1 %: with the tail resonance far above 2f they alone choose
* the sense, and smaller ones leave a kicked Q-ahead state running.
xdi1 ip qp si vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ turns an 80 mV Q-ahead start at every corner, bands 0 and 15
xdi2 in qn si vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same as xdi1
xdq1 qp in sq vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same as xdi1
xdq2 qn ip sq vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same as xdi1

* QUENCH
xqi ip en in vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the tank while en is low, off over the whole swing when en is high
xqq qp en qn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xqi

* FIXED TANK CAPACITANCE
xcfi ip in sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78 $ 95 fF across the tank, 37 fF less than the schematic alone needed, which the extracted wiring and plates make up
xcfq qp qn sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78 $ same as xcfi

* TAP FILTERS
* The taps stay fast on purpose. A large capacitor here holds a tap still but makes it recover
* over 30 ns after every vctrl step, which shows as a slow frequency drift.
xdb0 vb0 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, filters the ladder above 150 MHz
xdb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ same as xdb0
xdb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ same as xdb0

* I VARACTORS
* Each section is a varactor behind a coupling capacitor that is smaller than it. The series
* pair then loses tuning where the varactor is largest, which is at fast, and that evens out
* the local Kvco between the corners.
* Each varactor is drawn as eight fingers and written with m=8, which LVS counts as eight and
* ngspice applies inside the kit subcircuit. vm=8 is not the same: it keeps one 0.15 fF gate
* capacitor for all eight fingers and has 6 % more series resistance.
xcip0 ip gip0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 64 fF, below the varactor's 37 to 106 fF
xvip0 gip0 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ section 0 on vb0, sections 0.5 V apart keep the window's Kvco within 1.6:1
xrip0 gip0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ 9 kohm, the gate settles in about 2 ns after a vctrl step
xcip1 ip gip1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ same as xcip0
xvip1 gip1 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ section 1 on vb1
xrip1 gip1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ same as xrip0
xcip2 ip gip2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ same as xcip0
xvip2 gip2 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ section 2 on vb2
xrip2 gip2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ same as xrip0
xcin0 in gin0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ mirror of xcip0
xvin0 gin0 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ mirror of xvip0
xrin0 gin0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ mirror of xrip0
xcin1 in gin1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ mirror of xcip1
xvin1 gin1 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ mirror of xvip1
xrin1 gin1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ mirror of xrip1
xcin2 in gin2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ mirror of xcip2
xvin2 gin2 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ mirror of xvip2
xrin2 gin2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ mirror of xrip2

* Q VARACTORS
xcqp0 qp gqp0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ mirror of xcip0
xvqp0 gqp0 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ mirror of xvip0
xrqp0 gqp0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ mirror of xrip0
xcqp1 qp gqp1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ mirror of xcip1
xvqp1 gqp1 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ mirror of xvip1
xrqp1 gqp1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ mirror of xrip1
xcqp2 qp gqp2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ mirror of xcip2
xvqp2 gqp2 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ mirror of xvip2
xrqp2 gqp2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ mirror of xrip2
xcqn0 qn gqn0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ mirror of xcip0
xvqn0 gqn0 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ mirror of xvip0
xrqn0 gqn0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ mirror of xrip0
xcqn1 qn gqn1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ mirror of xcip1
xvqn1 gqn1 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ mirror of xvip1
xrqn1 gqn1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ mirror of xrip1
xcqn2 qn gqn2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ mirror of xcip2
xvqn2 gqn2 vctrl vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=8 $ mirror of xvip2
xrqn2 gqn2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=8.2 $ mirror of xrip2

* I BANK
* Each switch node is biased to the tank common mode through 25 kohm. Left floating, the off
* nodes swing below vss and the off switch conducts on every cycle. With 100 kohm the nodes took
* 20 ns to follow the common mode after a start.
xbip0 ip aip0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 $ 20 fF LSB, 15 % more area than binary, because the extracted switch node keeps more of the smaller bits' off-state capacitance
xbin0 in ain0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 $ same as xbip0
xsi0 aip0 bi0 ain0 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ switch Q about 20 by hand, lvt because its nodes sit at the tank common mode
xrip0b aip0 ip vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm
xrin0b ain0 in vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm
xbip1 ip aip1 sky130_fd_pr__cap_mim_m3_1 w=5.671 l=3.05 $ 38 fF, 8 % over binary for the same reason
xbin1 in ain1 sky130_fd_pr__cap_mim_m3_1 w=5.671 l=3.05 $ 38 fF
xsi1 aip1 bi1 ain1 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ two LSB switches
xrip1b aip1 ip vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm
xrin1b ain1 in vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm
xbip2 ip aip2 sky130_fd_pr__cap_mim_m3_1 w=5.671 l=5.80 $ 70 fF
xbin2 in ain2 sky130_fd_pr__cap_mim_m3_1 w=5.671 l=5.80 $ 70 fF
xsi2 aip2 bi2 ain2 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ four LSB switches
xrip2b aip2 ip vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm
xrin2b ain2 in vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm
xbip3 ip aip3 sky130_fd_pr__cap_mim_m3_1 w=11.34 l=5.671 $ 134 fF MSB
xbin3 in ain3 sky130_fd_pr__cap_mim_m3_1 w=11.34 l=5.671 $ 134 fF
xsi3 aip3 bi3 ain3 vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=16 ad=10.44 as=11.74 pd=76.64 ps=86.22 $ eight LSB switches
xrip3b aip3 ip vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm
xrin3b ain3 in vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm

* Q BANK
xbqp0 qp aqp0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 $ mirror of xbip0
xbqn0 qn aqn0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 $ mirror of xbin0
xsq0 aqp0 bq0 aqn0 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ mirror of xsi0
xrqp0b aqp0 qp vss sky130_fd_pr__res_high_po w=0.35 l=24 $ mirror of xrip0b
xrqn0b aqn0 qn vss sky130_fd_pr__res_high_po w=0.35 l=24 $ mirror of xrin0b
xbqp1 qp aqp1 sky130_fd_pr__cap_mim_m3_1 w=5.671 l=3.05 $ mirror of xbip1
xbqn1 qn aqn1 sky130_fd_pr__cap_mim_m3_1 w=5.671 l=3.05 $ mirror of xbin1
xsq1 aqp1 bq1 aqn1 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ mirror of xsi1
xrqp1b aqp1 qp vss sky130_fd_pr__res_high_po w=0.35 l=24 $ mirror of xrip1b
xrqn1b aqn1 qn vss sky130_fd_pr__res_high_po w=0.35 l=24 $ mirror of xrin1b
xbqp2 qp aqp2 sky130_fd_pr__cap_mim_m3_1 w=5.671 l=5.80 $ mirror of xbip2
xbqn2 qn aqn2 sky130_fd_pr__cap_mim_m3_1 w=5.671 l=5.80 $ mirror of xbin2
xsq2 aqp2 bq2 aqn2 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ mirror of xsi2
xrqp2b aqp2 qp vss sky130_fd_pr__res_high_po w=0.35 l=24 $ mirror of xrip2b
xrqn2b aqn2 qn vss sky130_fd_pr__res_high_po w=0.35 l=24 $ mirror of xrin2b
xbqp3 qp aqp3 sky130_fd_pr__cap_mim_m3_1 w=11.34 l=5.671 $ mirror of xbip3
xbqn3 qn aqn3 sky130_fd_pr__cap_mim_m3_1 w=11.34 l=5.671 $ mirror of xbin3
xsq3 aqp3 bq3 aqn3 vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=16 ad=10.44 as=11.74 pd=76.64 ps=86.22 $ mirror of xsi3
xrqp3b aqp3 qp vss sky130_fd_pr__res_high_po w=0.35 l=24 $ mirror of xrip3b
xrqn3b aqn3 qn vss sky130_fd_pr__res_high_po w=0.35 l=24 $ mirror of xrin3b

.ends qvco_core
