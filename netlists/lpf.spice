.subckt lpf vctrl vss

* ZERO
xr vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 kohm, same width as the bias reference resistor
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF

* RIPPLE POLE
* The 0.9 pF of C2 counts 0.25 pF of varactor wells and pump drains on vctrl, so 0.65 pF is drawn.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88 $ 0.65 pF

.ends lpf
