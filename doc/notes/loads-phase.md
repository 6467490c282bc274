# Phase loads

Every phase output of cml2cmos drives the same load, so that the four converters see equal delays. The set below is what netlists/donq.spice places on each phase, and every bench that measures the phases (quadrature, duty) must use exactly this set.

| Phase | Serializer | Wire | Duty detector | I/Q flop pin |
|---|---|---|---|---|
| clk0 | three sky130_fd_sc_hd__clkinv_2 inputs | 40 fF | duty_det (clk) | iq_flop clock pin |
| clk90 | three sky130_fd_sc_hd__clkinv_2 inputs | 40 fF | duty_det (clk) | iq_dummy, and iq_flop dref |
| clk180 | three sky130_fd_sc_hd__clkinv_2 inputs | 40 fF | duty_det (clk) | iq_dummy |
| clk270 | three sky130_fd_sc_hd__clkinv_2 inputs | 40 fF | duty_det (clk) | iq_dummy, and iq_flop d |

The clkinv_2 outputs are left open, and the 40 fF is a capacitor to vss. The iq_flop instance is connected as in the top level (clk = clk0, d = clk270, dref = clk90), so its two input inverters also sit on clk270 and clk90.

In SPICE, with the same instance names as the top level:

```
xiq clk0 clk270 clk90 iq_lead vdd vss iq_flop
xiqdum90 clk90 vdd vss iq_dummy
xiqdum180 clk180 vdd vss iq_dummy
xiqdum270 clk270 vdd vss iq_dummy
```

## Balance

The iq_dummy clock pin draws the same charge per edge as the iq_flop clock pin within 3.5 % at tt, slow and fast (doc/notes/iq_dummy-design.md). What is left unbalanced is the iq_flop data inputs, a minimum inverter of about 1.6 fF on clk90 and clk270 only. At about 0.2 ps per fF of load on a cml2cmos output, that delays clk90 and clk270 by about 0.3 ps against clk0 and clk180. It has not been measured on its own, and the qbuf bench includes it.
