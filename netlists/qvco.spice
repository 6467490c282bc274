* Tank nodes: DC level about 0.87 V in oscillation (0.83 V at rest), differential swing 1.4 to
* 1.6 V peak, so 0.7 to 0.8 V on each node, over the 16 bands (tt, schematic).
* vctrl sees the twelve varactor wells, 210 fF at 0.4 V falling to 90 fF at 1.15 V (126 fF at
* 0.85 V, small-signal at rest), which the loop filter's C2 includes.

.subckt qvco ip in qp qn vctrl vb0 vb1 vb2 bi0 bi1 bi2 bi3 bq0 bq1 bq2 bq3 ibias en vdd vss
xcore ip in qp qn si sq vctrl vb0 vb1 vb2 bi0 bi1 bi2 bi3 bq0 bq1 bq2 bq3 en vdd vss qvco_core
xcoils ip in qp qn ti tq si sq vss qvco_coils
xbias ibias ti tq en vdd vss qvco_bias
.ends qvco
