.subckt cml2cmos inp inn out t0 t1 t2 t3 t4 t5 vdd vss

* INPUT COUPLING
* Both inputs come in through MIM, so each inverter switches about the mean of its buffer
* output and not at a fixed level set against the buffer's common mode.
xca inp ga sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 30 fF, 0.8 of the buffer swing reaches the gate
xcb inn gb sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 30 fF
xrba vtap ga vss sky130_fd_pr__res_high_po w=0.35 l=5.6 $ 6.5 kohm, a 0.25 ns pole, so a trim step settles in about 1 ns
xrbb vtrim gb vss sky130_fd_pr__res_high_po w=0.35 l=5.6 $ 6.5 kohm

* TRIM AMPLIFIER
* An inverter with its input at its own trip point, fed back through xrf, gives gb its bias.
* The trim current into vmid moves vtrim down as the code rises, which lengthens the time gb
* spends below the trip point of xinbn and xinbp and so raises the duty. ga takes its bias
* from vtap, which moves the other way by about two thirds as much. A shift on gb alone moves
* the pulse centre, because the buffer output rises more slowly than it falls, and the keeper
* carries the opposite shift of pa over to pb.
xrepp vtrim vmid vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36 $ a little PMOS-heavier than the input inverters, for 50 % near code 32
xrepn vtrim vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ about 50 uA, fast enough to follow a code change within 1 ns; lvt like xinan and xinbn, so its trip point follows theirs
xrf vtrim vmid vss sky130_fd_pr__res_high_po w=0.35 l=2.6 $ 3.6 kohm, sets the step on gb with xrfeed
xrtap vtap vmid vss sky130_fd_pr__res_high_po w=0.35 l=1.2 $ 2.2 kohm, sets the opposite step on ga

* INPUT INVERTERS
xinap pa ga vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 nf=2 ad=0.45 as=0.9 pd=3.68 ps=7.36 $ same as xinbp, so both buffer outputs see the same load
xinan pa ga vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ lvt: with the standard NMOS the two thresholds add to within 0.04 V of the supply at ss, 1.71 V and -40 C
xinbp pb gb vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 nf=2 ad=0.45 as=0.9 pd=3.68 ps=7.36 $ same as xinap
xinbn pb gb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ lvt, as xinan

* KEEPER
* A weak cross-coupled pair holds pa and pb complementary. Without it the slow corner's
* short pulses shrink through the driver and the duty at code 0 falls below 30 %.
xkap pb pa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under a third of the input PMOS
xkan pb pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkbp pa pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under a third of the input PMOS
xkbn pa pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* TRIM DAC
* Binary ladder of 12.5 kohm units whose common node sits at vdd*code/63. Each weight is built
* from whole units, so the ratios hold at every corner, and the MSB is four units in parallel,
* which keeps its mismatch near 0.2 of a step.
xdac0a t0 d0_1 vss sky130_fd_pr__res_high_po w=0.35 l=11.595 $ LSB, eight units in series
xdac0b d0_1 d0_2 vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac0c d0_2 d0_3 vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac0d d0_3 d0_4 vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac0e d0_4 d0_5 vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac0f d0_5 d0_6 vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac0g d0_6 d0_7 vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac0h d0_7 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac1a t1 d1_1 vss sky130_fd_pr__res_high_po w=0.35 l=11.595 $ four in series
xdac1b d1_1 d1_2 vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac1c d1_2 d1_3 vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac1d d1_3 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac2a t2 d2_1 vss sky130_fd_pr__res_high_po w=0.35 l=11.595 $ two in series
xdac2b d2_1 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac3 t3 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595 $ one unit
xdac4a t4 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595 $ two in parallel
xdac4b t4 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac5a t5 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595 $ MSB, four in parallel
xdac5b t5 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac5c t5 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xdac5d t5 dac vss sky130_fd_pr__res_high_po w=0.35 l=11.595
xrfeed dac vtap vss sky130_fd_pr__res_high_po w=0.35 l=62 $ 63 kohm, 0.2 % of duty a step at tt

* DRIVER
xdrv1p o2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ twice the NMOS
xdrv1n o2 pb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a third of the output NMOS
xdrv2p out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 55 ps rise into 70 fF of phase load
xdrv2n out o2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 54 ps fall into 70 fF of phase load

.ends cml2cmos
