.subckt vctrl_ref vctrl hold holdb vlo vmid vhi vdd vss

* TAP LADDER
xrtop vdd vhi vss sky130_fd_pr__res_high_po w=0.35 l=64 $ 65 kohm, 10 uA ladder
xrhigh vhi vmid vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm, 0.30 V
xrlow vmid vlo vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm, 0.30 V
xrbottom vlo vss vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 55 kohm
xdeclo vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF takes the comparator kickback, about what vctrl has
xdechi vhi vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF takes the comparator kickback, about what vctrl has

* HOLD BIAS
* Everything below draws current only while hold is asserted.
xbiasswitch biastop holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop at 20 uA
xrbias biastop nbias vss sky130_fd_pr__res_high_po w=0.35 l=51 $ 52 kohm, 20 uA
xbiasdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xbiasoff nbias holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only has to beat leakage

* HOLD AMPLIFIER
xsense mirror vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt leaves the tail 0.35 V at 0.85 V input
xtarget gate vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xsense
xload mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA each side
xloadout gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xload
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xgateoff gate hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the output device off out of hold
xdrive drive gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ sources the 43 uA that C1 draws from vss plus the sink
xsink drive nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 120 uA, keeps xdrive conducting while C1 discharges
xcomp drive gate sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF Miller capacitor

* SWITCH
* The amplifier senses vctrl beyond the switch, so the switch resistance is inside the loop.
xswitchn drive hold vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm with xswitchp
xswitchp drive holdb vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1 kohm with xswitchn

.ends vctrl_ref
