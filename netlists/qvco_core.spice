.subckt qvco_core ip in qp qn si sq vctrl vb0 vb1 vb2 bi0 bi1 bi2 bi3 bq0 bq1 bq2 bq3 en vdd vss

* SWITCHING PAIRS
xmi1 ip in si vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ lvt for the 0.87 V tank common mode, wide enough to reach the voltage limit at 2.5 mA
xmi2 in ip si vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ same as xmi1
xmq1 qp qn sq vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ same as xmi1
xmq2 qn qp sq vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ same as xmi1

* DIRECTIVITY
* Q drives the I tank in phase and I drives the Q tank inverted, which favours I ahead of Q.
* They are a third of the pair's W/L, not 1 %: smaller ones leave a kicked Q-ahead state running.
xdi1 ip qp si vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 1.3 times the smallest that turns a Q-ahead kick at band 15
xdi2 in qn si vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as xdi1
xdq1 qp in sq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as xdi1
xdq2 qn ip sq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as xdi1

* QUENCH
xqi ip en in vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the tank while en is low, off over the whole swing when en is high
xqq qp en qn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xqi

* FIXED TANK CAPACITANCE
xcfi ip in sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55 $ 151 fF across the tank, centres the 16 bands on 3.15 GHz
xcfq qp qn sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55 $ same as xcfi

* VARACTOR BIAS DECOUPLING
* The section gates pump charge into the tap ladder when the swing or vctrl changes. Without
* these the taps recover over 20 ns, and the frequency with them.
xdb0 vb0 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5.2 pF, holds the tap to 1 mV
xdb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5.2 pF, holds the tap to 1 mV
xdb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5.2 pF, holds the tap to 1 mV

* I VARACTORS
xcip0 ip gip0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 167 fF, about five times the varactor
xvip0 gip0 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=2 $ section 0, short gate keeps the series resistance low
xrip0 gip0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 20 kohm, 40 MHz pole with the coupling cap
xcip1 ip gip1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 167 fF
xvip1 gip1 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=3 $ sections 1 and 2 weigh the upper half, where the swing flattens the C-V curve
xrip1 gip1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 20 kohm
xcip2 ip gip2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 167 fF
xvip2 gip2 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=3 $ same as xvip1
xrip2 gip2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 20 kohm
xcin0 in gin0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirror of xcip0
xvin0 gin0 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=2 $ mirror of xvip0
xrin0 gin0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ mirror of xrip0
xcin1 in gin1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirror of xcip1
xvin1 gin1 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=3 $ mirror of xvip1
xrin1 gin1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ mirror of xrip1
xcin2 in gin2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirror of xcip2
xvin2 gin2 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=3 $ mirror of xvip2
xrin2 gin2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ mirror of xrip2

* Q VARACTORS
xcqp0 qp gqp0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirror of xcip0
xvqp0 gqp0 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=2 $ mirror of xvip0
xrqp0 gqp0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ mirror of xrip0
xcqp1 qp gqp1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirror of xcip1
xvqp1 gqp1 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=3 $ mirror of xvip1
xrqp1 gqp1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ mirror of xrip1
xcqp2 qp gqp2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirror of xcip2
xvqp2 gqp2 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=3 $ mirror of xvip2
xrqp2 gqp2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ mirror of xrip2
xcqn0 qn gqn0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirror of xcip0
xvqn0 gqn0 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=2 $ mirror of xvip0
xrqn0 gqn0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ mirror of xrip0
xcqn1 qn gqn1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirror of xcip1
xvqn1 gqn1 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=3 $ mirror of xvip1
xrqn1 gqn1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ mirror of xrip1
xcqn2 qn gqn2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirror of xcip2
xvqn2 gqn2 vctrl vss sky130_fd_pr__cap_var_lvt w=4.5 l=0.18 vm=3 $ mirror of xvip2
xrqn2 gqn2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=21 $ mirror of xrip2

* I BANK
* Each switch node is biased to the tank common mode through 100 kohm. Left floating, the off
* nodes swing below vss and the off switch conducts on every cycle.
xbip0 ip aip0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ 11.9 fF LSB, a step of about 45 % of a band span
xbin0 in ain0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ 11.9 fF
xsi0 aip0 bi0 ain0 vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96 $ switch Q about 20 by hand, lvt because its nodes sit at the tank common mode
xrip0b aip0 ip vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 100 kohm
xrin0b ain0 in vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 100 kohm
xbip1 ip aip1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=2.4 $ 24 fF
xbin1 in ain1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=2.4 $ 24 fF
xsi1 aip1 bi1 ain1 vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 $ two LSB switches
xrip1b aip1 ip vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 100 kohm
xrin1b ain1 in vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 100 kohm
xbip2 ip aip2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ 47 fF
xbin2 in ain2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ 47 fF
xsi2 aip2 bi2 ain2 vss sky130_fd_pr__nfet_01v8_lvt w=25.6 l=0.15 nf=8 ad=3.712 as=4.64 pd=27.92 ps=34.9 $ four LSB switches
xrip2b aip2 ip vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 100 kohm
xrin2b ain2 in vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 100 kohm
xbip3 ip aip3 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=4.8 $ 95 fF MSB
xbin3 in ain3 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=4.8 $ 95 fF
xsi3 aip3 bi3 ain3 vss sky130_fd_pr__nfet_01v8_lvt w=51.2 l=0.15 nf=16 ad=7.424 as=8.352 pd=55.84 ps=62.82 $ eight LSB switches
xrip3b aip3 ip vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 100 kohm
xrin3b ain3 in vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 100 kohm

* Q BANK
xbqp0 qp aqp0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ mirror of xbip0
xbqn0 qn aqn0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ mirror of xbin0
xsq0 aqp0 bq0 aqn0 vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96 $ mirror of xsi0
xrqp0b aqp0 qp vss sky130_fd_pr__res_high_po w=0.35 l=110 $ mirror of xrip0b
xrqn0b aqn0 qn vss sky130_fd_pr__res_high_po w=0.35 l=110 $ mirror of xrin0b
xbqp1 qp aqp1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=2.4 $ mirror of xbip1
xbqn1 qn aqn1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=2.4 $ mirror of xbin1
xsq1 aqp1 bq1 aqn1 vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 $ mirror of xsi1
xrqp1b aqp1 qp vss sky130_fd_pr__res_high_po w=0.35 l=110 $ mirror of xrip1b
xrqn1b aqn1 qn vss sky130_fd_pr__res_high_po w=0.35 l=110 $ mirror of xrin1b
xbqp2 qp aqp2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ mirror of xbip2
xbqn2 qn aqn2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ mirror of xbin2
xsq2 aqp2 bq2 aqn2 vss sky130_fd_pr__nfet_01v8_lvt w=25.6 l=0.15 nf=8 ad=3.712 as=4.64 pd=27.92 ps=34.9 $ mirror of xsi2
xrqp2b aqp2 qp vss sky130_fd_pr__res_high_po w=0.35 l=110 $ mirror of xrip2b
xrqn2b aqn2 qn vss sky130_fd_pr__res_high_po w=0.35 l=110 $ mirror of xrin2b
xbqp3 qp aqp3 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=4.8 $ mirror of xbip3
xbqn3 qn aqn3 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=4.8 $ mirror of xbin3
xsq3 aqp3 bq3 aqn3 vss sky130_fd_pr__nfet_01v8_lvt w=51.2 l=0.15 nf=16 ad=7.424 as=8.352 pd=55.84 ps=62.82 $ mirror of xsi3
xrqp3b aqp3 qp vss sky130_fd_pr__res_high_po w=0.35 l=110 $ mirror of xrip3b
xrqn3b aqn3 qn vss sky130_fd_pr__res_high_po w=0.35 l=110 $ mirror of xrin3b

.ends qvco_core
