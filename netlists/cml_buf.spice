* Tank buffer, about 14 fF on each input at 3.2 GHz with a 0.8 V differential swing (16 fF small-signal).

.subckt cml_buf inp inn outp outn ibias vdd vss

* TAIL MIRROR
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the 50 uA of ibias_cmli
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=208 l=0.35 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1 $ 26 fingers of the diode, about 1.2 mA with 0.24 V or more across it

* INPUT PAIR
xinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt leaves the tail its headroom at a 1.1 V tank, narrow to keep the tank load small
xinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt leaves the tail its headroom at a 1.1 V tank, narrow to keep the tank load small

* LOADS
* The shared resistor sets the output common mode near 0.93 V, close to the trip point of the
* converter's input inverters. The drop tracks vdd, because the bias current is vdd over a res_high_po.
xrcm vdd top vss sky130_fd_pr__res_high_po w=2.85 l=2.606 $ 440 ohm, drops the common mode to 0.93 V
xrp top outp vss sky130_fd_pr__res_high_po w=2.85 l=3.835 $ 580 ohm, 0.7 V swing on each side
xrn top outn vss sky130_fd_pr__res_high_po w=2.85 l=3.835 $ 580 ohm, 0.7 V swing on each side

* WIRE
cwire_p outp vss 20f $ wire to three converters
cwire_n outn vss 20f $ wire to three converters

.ends cml_buf
