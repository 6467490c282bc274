.subckt duty_det clk avg mid vdd vss

* CLOCK AVERAGE
xr1 clk n1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1 $ 20 kohm, so the phase sees 0.4 fF and gives under 30 uW
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xr2 n1 avg vss sky130_fd_pr__res_high_po w=0.35 l=15.12 $ 16 kohm
xc2 avg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, for 0.35 mV of ripple with a slow pole near 12 ns

* MIDPOINT
* The midpoint copies the average network. The comparator kicks both inputs
* by about 25 fC at each clock edge, and the copy makes avg and mid move alike.
* The divider sits 0.43 % of vdd below half: the phase's mean runs about 0.55 % of duty
* below its duty at the vdd/2 crossings, so the decision falls at 50.1 %, half a trim
* step above 50 %, and the trim's residue is centred on 50 %.
xrt vdd m1 vss sky130_fd_pr__res_high_po w=0.35 l=39.55 $ 40.3 kohm, with xrb a 20 kohm source like xr1
xrb m1 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.85 $ 39.6 kohm, mid at 0.4957 of vdd
xc1m m1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2m m1 mid vss sky130_fd_pr__res_high_po w=0.35 l=15.12
xc2m mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends duty_det
