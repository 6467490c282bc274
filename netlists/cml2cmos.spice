* CML to CMOS clock converter with a 6-bit duty trim, about 8.6 fF on inp and 7.8 fF on inn at 3.2 GHz.

.subckt cml2cmos inp inn out t0 t1 t2 t3 t4 t5 vdd vss

* INPUT INVERTERS
* Both inputs see the same inverter, so the buffer is loaded alike on either side. They trip at
* 0.84 V, below the 0.93 V buffer common mode, and the driver brings the duty back to 50 %.
xinap pa inp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16 $ same as xinbp
xinan pa inp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as xinbn
xinbp pb inn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16 $ NMOS-heavy with xdrv1p, so a trim step moves both edges by the same time
xinbn pb inn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ NMOS-heavy with xdrv1p, so a trim step moves both edges by the same time

* KEEPER
* A weak cross-coupled pair holds pa and pb complementary. Stronger, it adds hysteresis and delay.
xkap pb pa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under a third of the input PMOS
xkan pb pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkbp pa pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under a third of the input PMOS
xkbn pa pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* TRIM DAC
* The trim bits drive a binary res_high_po ladder whose Thevenin voltage is vdd*code/63.
* It feeds pb through rfeed, so a higher code pulls pb up for longer and raises the duty.
* Code 32 gives 0.914 V, near the middle of the pb swing, so mid-scale adds almost no offset.
xdac0 t0 dac vss sky130_fd_pr__res_high_po w=0.35 l=99.54 $ 100 kohm, LSB
xdac1 t1 dac vss sky130_fd_pr__res_high_po w=0.35 l=49.286 $ 50 kohm
xdac2 t2 dac vss sky130_fd_pr__res_high_po w=0.35 l=24.159 $ 25 kohm
xdac3 t3 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595 $ 12.5 kohm
xdac4 t4 dac vss sky130_fd_pr__res_high_po w=0.35 l=5.314 $ 6.25 kohm
xdac5 t5 dac vss sky130_fd_pr__res_high_po w=0.35 l=2.173 $ 3.125 kohm, MSB
xrfeed dac pb vss sky130_fd_pr__res_high_po w=0.35 l=32 $ 32.8 kohm, sets 0.16 % of duty a step

* DRIVER
xdrv1p o2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ weak, which with xinbn keeps the pulse centre still over the trim range
xdrv1n o2 pb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a third of the output NMOS
xdrv2p out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 55 ps rise into 70 fF of phase load, and duty at code 32 near 50 %
xdrv2n out o2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 54 ps fall into 70 fF of phase load

.ends cml2cmos
