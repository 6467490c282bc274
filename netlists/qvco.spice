.subckt qvco ip in qp qn vctrl vb0 vb1 vb2 bi0 bi1 bi2 bi3 bq0 bq1 bq2 bq3 ibias en vdd vss

* CORE
* The tank nodes sit near 0.7 V in oscillation (0.84 V at rest at tt) with 0.8 to 1.5 V peak
* differential. vctrl sees the twelve varactor wells, 930 fF at 0.4 V falling to 540 fF at
* 1.15 V (675 fF at 0.85 V, small-signal at rest), which the loop filter's C2 includes.
xcore ip in qp qn si sq vctrl vb0 vb1 vb2 bi0 bi1 bi2 bi3 bq0 bq1 bq2 bq3 en vdd vss qvco_core
xcoils ip in qp qn ti tq si sq vss qvco_coils
xbias ibias ti tq en vdd vss qvco_bias
.ends qvco
