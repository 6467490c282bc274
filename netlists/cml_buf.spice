.subckt cml_buf inp inn outp outn ibias vdd vss

* BIAS
* The 50 uA of ibias_cmli sets the pair's gate bias as well as the tail, so the gates sit
* a diode plus about 0.35 V up, whatever the tank's own common mode.
xshift ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=6 $ 6.9 kohm, lifts the gate bias to about 1.2 V
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 0.5 um for the tail's output resistance
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 nf=13 ad=15.08 as=16.24 pd=107.75 ps=116.05 $ 26 times the diode, 1.3 mA with 0.3 V or more across it

* TANK COUPLING
* The tank comes in through MIM, so the buffer's output and its tail headroom do not follow
* the tank's common mode or its common-mode second harmonic. The gates settle in about 1 ns.
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF, with the pair's gate gives 13 fF on each tank node
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF
xrbp ibias gp vss sky130_fd_pr__res_high_po w=0.35 l=13.3 $ 14 kohm, adds about 2 % to the tank's loss
xrbn ibias gn vss sky130_fd_pr__res_high_po w=0.35 l=13.3 $ 14 kohm

* INPUT PAIR
xinp outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ switches fully on the 1 V differential at its gates
xinn outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* LOADS
xrcm vdd top vss sky130_fd_pr__res_high_po w=2.85 l=1.0 $ 257 ohm, output common mode near 1.0 V
xrp top outp vss sky130_fd_pr__res_high_po w=2.85 l=5.2 $ 736 ohm, about 1 V peak to peak on each side
xrn top outn vss sky130_fd_pr__res_high_po w=2.85 l=5.2 $ 736 ohm

* WIRE
cwire_p outp vss 20f $ wire to three converters
cwire_n outn vss 20f $ wire to three converters

.ends cml_buf
