.subckt duty_det clk avg mid vdd vss

* CLOCK AVERAGE
xr1 clk n1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1 $ 20 kohm, so the phase sees 0.4 fF and gives under 30 uW
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xr2 n1 avg vss sky130_fd_pr__res_high_po w=0.35 l=15.12 $ 16 kohm
xc2 avg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, for 0.35 mV of ripple with a slow pole near 12 ns

* MIDPOINT
* The midpoint copies the average network. The comparator kicks both inputs
* by about 20 fC at each clock edge, and the copy makes avg and mid move alike.
xrt vdd m1 vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kohm, so xrt and xrb make a 20 kohm source like xr1
xrb m1 vss vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xc1m m1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2m m1 mid vss sky130_fd_pr__res_high_po w=0.35 l=15.12
xc2m mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends duty_det
