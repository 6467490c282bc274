qvco_bias bench: centre-tap currents from the bias block, enabled and disabled
.include ../netlists/qvco_core.spice
.include ../netlists/qvco_coils.spice
.include ../netlists/qvco_bias.spice
.include ../netlists/bias.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

* BIAS
xbias ibias ibcmli ibcmlq ibcp vb0 vb1 vb2 en vdd 0 bias
xcmliload ibcmli ibcmli 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the cml_buf input diode
xcmlqload ibcmlq ibcmlq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the cml_buf input diode
xcpload ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands in for the pump's input diode

* SOURCE UNDER TEST
vsupply vdd vddq 0
xdut ibias tib tqb en vddq 0 qvco_bias
vmeasi tib ti 0
vmeasq tqb tq 0

* OSCILLATOR AS THE LOAD
* Band 8 at vctrl 0.85 V. Each tank node is loaded with 14 fF for its cml_buf input.
vc vctrl 0 0.85
vbi3 bi3 0 {vdd}
vbq3 bq3 0 {vdd}
xcore ip in qp qn si sq vctrl vb0 vb1 vb2 0 0 0 bi3 0 0 0 bq3 en vdd 0 qvco_core
xcoils ip in qp qn ti tq si sq 0 qvco_coils
cbip ip 0 14f
cbin in 0 14f
cbqp qp 0 14f
cbqn qn 0 14f
ikick 0 ip pwl(0 0 20p 0 70p 1m 120p 0) $ 50 fC start

* KLU fails at the first time step of the extracted core, and the sparse solver does not.
.options method=trap sparse itl1=500 gminsteps=0 itl4=40

.control
set noaskquit

* OPERATING POINT
op
let i_ti = 1000 * i(vmeasi)
let i_tq = 1000 * i(vmeasq)
let v_ti = v(ti)
let v_ibias = v(ibias)
echo "i_ti_ma = $&i_ti"
echo "i_tq_ma = $&i_tq"
echo "v_ti = $&v_ti"
echo "v_ibias = $&v_ibias"

* OSCILLATING
tran 0.03p 12n 0 2.8p
meas tran i_ti_osc avg i(vmeasi) from=8n to=12n
meas tran i_tq_osc avg i(vmeasq) from=8n to=12n
meas tran i_supply avg i(vsupply) from=8n to=12n
let i_ti_osc_ma = 1000 * i_ti_osc
let i_tq_osc_ma = 1000 * i_tq_osc
let vco_power_mw = 1000 * i_supply * v(vdd)[0]
echo "i_ti_osc_ma = $&i_ti_osc_ma"
echo "i_tq_osc_ma = $&i_tq_osc_ma"
echo "vco_power_mw = $&vco_power_mw"

* DISABLED
alter ven dc=0
op
let i_off = 1e6 * (i(vmeasi) + i(vmeasq))
echo "i_off_ua = $&i_off"
.endc

.end
