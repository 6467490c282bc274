# StrongARM comparator

The strongarm cell makes the duty decisions of the four duty detectors and the two vctrl monitor decisions. It is a StrongARM sense stage followed by an SR latch, so the logic can read the last decision at any time until the next rising clock edge.

| Port | Function |
|---|---|
| inp, inn | inputs, no DC current |
| clk | high evaluates, low resets |
| outp, outn | latched decision, outp = vdd when inp > inn at the rising edge |
| vdd, vss | supply |

## Design

- The input pair is nfet_01v8_lvt, W = 6 um and L = 1 um, which gives the 6 um² per device needed for an offset sigma near 2 mV. We use the lvt device so that the vlo monitor still resolves at a 0.55 V common mode.
- The tail is a 2 um switch. A decision has 5 ns, so speed is not a concern, and a small tail keeps the power at about 19 uW at 100 MHz.
- Four 0.5 um PMOS reset rn, rp and both input drains to vdd while clk is low. Resetting the input drains as well leaves no memory of the last decision.
- rn and rp each drive one inverter, and the inverters drive a NOR latch. A NAND latch on rn and rp directly loaded them unequally depending on its state, and that was enough to turn a 1 mV decision (strongarm-latch-hysteresis.md).

The cell has 23 MOSFETs, a few more than the 20 planned, because of the two inverters.

With clk held low the tail is off and the inputs see only gate capacitance, so a stopped comparator draws nothing from its inputs and does not disturb them.

## Results

From runs/strongarm.tt.md (schematic, tt). Both inputs are driven through 20 kohm of res_high_po and the clock comes from a clkinv_2.

| Figure | Value |
|---|---|
| Decisions at ±1 and ±0.5 mV, common mode 0.9 V and 0.85 V | 16 of 16 correct, each opposite to the one before |
| Delay, clk to outp at vdd/2, worst | 1.17 ns |
| Kickback on 20 kohm, common mode peak | 841 mV |
| Kickback on 20 kohm, differential peak | 57.8 mV |
| Charge drawn from one input while evaluating | 20.9 fC |
| Power at 100 MHz | 18.6 uW |
| clk pin, charge over swing | 5.0 fF (scratch deck) |

## Kickback

The kick is the channel charge of the large input pair, about 21 fC per input, drawn at the rising edge and returned at the falling edge. It is almost all common mode, and the differential part lasts under a nanosecond, after the decision. Whatever drives the inputs should hold the charge on a capacitor, so it is useful to size things as 21 fC over the node capacitance.

- duty_det copies its average network for the midpoint, so avg and mid take the same kick.
- On vctrl (0.9 pF of C2 next to the pump) a kick is about 23 mV. The monitor clock is stopped once the check is done for this reason.
- vlo and vhi come from a ladder. Without a capacitor on each tap the inverting input moves by hundreds of millivolts while vctrl barely moves, which appears as an offset. The vctrl_ref taps carry 1 pF, which brings the kick down to about 20 mV, common to the tap and to C2.

## Open items

- Only tt has been run. Offset has not been simulated, and the 2 mV sigma is the area estimate.
- In a scratch copy of the bench at tt, with both inputs at 0.55 V through 20 kohm, decisions were still correct with a worst delay of 3.4 ns. At 0.45 V they failed. The slow corner has to show that the vlo monitor resolves within 5 ns.
