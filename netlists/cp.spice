.subckt cp up upb dn dnb out ibias en cpsel0 cpsel1 vdd vss

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic inverter
xpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only has to beat leakage
xnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only has to beat leakage

* CODE SETTING
* Five 2 um fingers take the 25 uA from bias, and 3, 1 and 2 fingers set 15 + 5 cpsel0 + 10 cpsel1 uA,
* which the outputs scale by ten.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five unit fingers
xbase pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ three unit fingers, 150 uA at the output
xsel0 pbias ibias sel0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit finger, 50 uA at the output
xswitch0 sel0 cpsel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 mV drop at 5 uA
xsel1 pbias ibias sel1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two unit fingers, 100 uA at the output
xswitch1 sel1 cpsel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 mV drop at 10 uA

* PMOS MIRROR
* Each source is a self-cascode, a top four times as wide as the bottom on the same gate,
* and every finger is 4.8 um wide so that the 1:10 ratios hold.
* The diode and the copy are 1.3 % narrow, which centres up against down over 0.55 to 1.15 V
* at all three corners.
xpdiode pdiode_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.476 l=1 nf=2 ad=1.374 as=2.748 pd=10.06 ps=20.11 $ two fingers, 1.3 % narrow
xpdiodetop pbias pbias pdiode_mid vdd sky130_fd_pr__pfet_01v8_lvt w=37.904 l=1 nf=2 ad=5.496 as=10.99 pd=38.48 ps=76.97 $ four times the bottom
xupsource up_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=20 ad=13.92 as=15.31 pd=101.8 ps=112 $ twenty fingers, 0.78 V gate drive at slow, so the top stays saturated at out = 1.15 V
xupsourcetop up_common pbias up_mid vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=20 ad=55.68 as=61.25 pd=389.8 ps=428.8 $ L = 1 um for output resistance
xpcopy pcopy_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.476 l=1 nf=2 ad=1.374 as=2.748 pd=10.06 ps=20.11 $ same as the diode
xpcopytop nbias pbias pcopy_mid vdd sky130_fd_pr__pfet_01v8_lvt w=37.904 l=1 nf=2 ad=5.496 as=10.99 pd=38.48 ps=76.97 $ same as the diode

* NMOS MIRROR
xndiode ndiode_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 4 um finger
xndiodetop nbias nbias ndiode_mid vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times the bottom
xdownsink down_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ ten fingers
xdownsinktop down_common nbias down_mid vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.5 $ L = 1 um for output resistance

* STEERING
* All four gates are the same size, so the detector sees four equal loads.
xupout out upb up_common vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um keeps the source node spike small
xupdump dump up up_common vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xupout
xdownout out dn down_common vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal gate load to the PMOS switches
xdowndump dump dnb down_common vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xdownout

* KEEPER
xkeepinp keep_mirror out keep_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ lvt and weak inversion hold the tail at 0.55 V input
xkeepinn dump dump keep_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ matches xkeepinp
xkeepload keep_mirror keep_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L = 2 um for gain
xkeeploadout dump keep_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xkeepload
xkeeptail keep_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 50 uA, about 2 kohm closed-loop output
xdumpcap dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the dump node through each crossing

.ends cp
