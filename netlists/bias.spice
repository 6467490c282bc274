.subckt bias ibias_vco ibias_cmli ibias_cmlq ibias_cp vb0 vb1 vb2 en vdd vss

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic inverter
xpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only has to beat leakage
xnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only has to beat leakage

* TAP LADDER
* The varactor gates return charge to the taps whenever the swing or vctrl moves. At 320 uA the
* ladder and the gate resistors settle a tap in about 3 ns, so the frequency follows vctrl
* without a slow tail.
xhead top enb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ drops 34 mV at 320 uA, taken out of xrtop
xrtop top vb2 vss sky130_fd_pr__res_high_po w=2.85 l=8.23 $ 1.08 kohm less the header
xrhigh vb2 vb1 vss sky130_fd_pr__res_high_po w=2.85 l=13.59 $ 1.69 kohm, 0.50 V
xrlow vb1 vb0 vss sky130_fd_pr__res_high_po w=2.85 l=13.59 $ 1.69 kohm, 0.50 V
xrbottom vb0 vss vss sky130_fd_pr__res_high_po w=2.85 l=12.1 $ 1.52 kohm, vb0 at 0.45 V

* REFERENCE DIVIDER
* The reference loop has its own divider, so a kick on a varactor tap leaves every current alone.
xrefhead reftop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, drop under 1 mV
xrreftop reftop vref vss sky130_fd_pr__res_high_po w=1.41 l=199 $ 46 kohm, same width as xrset so the current tracks
xrrefbottom vref vss vss sky130_fd_pr__res_high_po w=1.41 l=185.4 $ 43 kohm, vref at 0.473 vdd as the old vb1
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, 45 ns with the divider, short against the 1 us start

* REFERENCE LOOP
xinp mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt leaves 0.29 V for the tail at 0.85 V input
xinn pbias vref tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt leaves 0.29 V for the tail at 0.85 V input
xload mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain near pbias, low systematic offset
xloadout pbias mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain near pbias, low systematic offset
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 uA
xset sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 25 uA at 0.7 V gate drive, 0.95 V drain like the outputs
xrset sense vss vss sky130_fd_pr__res_high_po w=1.41 l=146.26 $ 34 kohm, same width as the loop filter resistor
xcomp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF, 77 degrees loop phase margin

* START-UP
* A running loop holds sense at vref, so the start-up device sees no gate drive
* and stays off. With no current, sense sits at vss and it pulls pbias down.
xstart pbias vref sense vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the loop 0.3 us after a 1 us ramp

* MIRRORS
xcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 25 uA
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25 uA, 0.75 V
xoutvco ibias_vco nbias vss vss sky130_fd_pr__nfet_01v8 w=39 l=2 nf=4 ad=5.655 as=8.483 pd=40.16 ps=60.24 $ 100 uA at 1.0 V drain, trimmed for its higher drain voltage
xoutcp ibias_cp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 25 uA
xoutcmli ibias_cmli pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 50 uA
xoutcmlq ibias_cmlq pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 50 uA

* WIRE
cwire_vco ibias_vco vss 100f $ wire
cwire_cmli ibias_cmli vss 100f $ wire
cwire_cmlq ibias_cmlq vss 100f $ wire
cwire_cp ibias_cp vss 100f $ wire
cwire_vb0 vb0 vss 100f $ wire
cwire_vb1 vb1 vss 100f $ wire
cwire_vb2 vb2 vss 100f $ wire

.ends bias
