.subckt strongarm inp inn clk outp outn vdd vss

* TAIL AND INPUT PAIR
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fast pull-down, so the pair integrates from the clock edge on
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.75 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 18 um2, 1.8 mV of pair offset sigma; lvt so the 0.55 V monitor still resolves
xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.75 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* REGENERATIVE PAIRS
* At L = 0.15 um their threshold mismatch added about 3 mV of sigma at the input.
xnp rn rp xp vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.9 um2 for matching, still regenerates within 1 ns
xnn rp rn xn vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpp rn rp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same size as the NMOS pair
xpn rp rn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RESET
xrn rn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 ns of reset is ample
xrp rp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTERS
* rn and rp fall together by several hundred millivolts before the latch separates them.
* The inverters trip near 0.6 V, so they follow the latch and not that common fall.
xbnp rnb rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal loads on rn and rp whatever the latch holds
xbnn rnb rn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS-heavy for the low trip point
xbpp rpb rp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbpn rpb rp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR LATCH
xsp1 sp rpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the width for the series stack
xsp2 outp outn sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsn1 outp rpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the logic reads it at leisure, so minimum
xsn2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp3 sn rnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsp4 outn outp sn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsn3 outn rnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn4 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends strongarm
