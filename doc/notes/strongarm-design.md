# StrongARM comparator

The strongarm cell makes the duty decisions of the four duty detectors and the two vctrl monitor decisions. It is a StrongARM sense stage followed by an SR latch, so the logic can read the last decision at any time until the next rising clock edge.

| Port | Function |
|---|---|
| inp, inn | inputs, no DC current |
| clk | high evaluates, low resets |
| outp, outn | latched decision, outp = vdd when inp > inn at the rising edge |
| vdd, vss | supply |

## Design

- The input pair is nfet_01v8_lvt, 24/0.75 um in four fingers. Its 18 um² gives 1.8 mV of differential threshold sigma from the kit's 5.46 mV um. We use the lvt device so that the low monitor still resolves at a 0.55 V common mode.
- The regenerative pairs are 3/0.3 um. At 1/0.15 um their mismatch added about 3.7 mV of sigma at the input (strongarm-offset.md).
- The tail is an 8 um switch, which pulls the pair's sources down within the clock edge.
- Four 0.5 um PMOS reset rn, rp and both input drains to vdd while clk is low. Resetting the input drains as well leaves no memory of the last decision.
- rn and rp each drive one inverter, and the inverters drive a NOR latch (strongarm-latch-hysteresis.md). The inverters have a 2 um NMOS and trip near 0.6 V, because rn and rp fall together by several hundred millivolts before the latch separates them.

The cell has 23 MOSFETs. With clk held low the tail is off and the inputs see only gate capacitance, so a stopped comparator draws nothing from its inputs.

## Results

From runs/strongarm.tt.txt, runs/strongarm.slow.txt and runs/strongarm.fast.txt (schematic). Each input is driven through 20 kohm and 0.2 pF, the output of duty_det (strongarm-bench-source.md). One comparator sits at a 0.9 V common mode, the duty detector's, and one at 0.55 V, the low monitor's. A search finds each one's threshold, and a sequence of eight decisions of 4 and 8 mV about it, each opposite to the one before, follows.

| Figure | tt | slow | fast |
|---|---|---|---|
| Offset at 0.9 V, eight seeds | -2.79 to +1.62 mV, sigma 1.60 mV | | |
| Offset at 0.9 V, mean plus and minus three sigma | -4.93 to +4.66 mV | | |
| Offset at 0.55 V, eight seeds | -5.49 to +2.09 mV, sigma 2.4 mV | | |
| Offset at 0.9 V, no mismatch | -0.02 mV | +0.02 mV | -0.02 mV |
| Wrong decisions of 16 | 0 | 0 | 0 |
| Delay, clk to outp at vdd/2, worst (the 0.55 V comparator's first decision) | 3.72 ns | 2.82 ns | 4.46 ns |
| Charge drawn from one input while evaluating | 22.9 fC | 18.2 fC | 28.8 fC |
| Power at 100 MHz | 44.8 uW | 45.2 uW | 45.6 uW |

At 0.9 V every decision takes 0.3 to 0.7 ns. The sigma of 1.60 mV is 0.09 % of duty, so three sigma over the 32 comparators of a corner stays near 0.3 %, inside the 0.35 % kept for the detector's offset.

## Kickback

The kick is the channel charge of the input pair, drawn at the rising edge and returned at the falling edge. It is almost all common mode.

- duty_det copies its average network for the midpoint, so avg and mid take the same kick.
- On vctrl the monitor's kick is larger than before. With its clock running at 100 MHz in lock, the mon_kick bench reads 124 mV peak to peak on vctrl at tt (44 mV with the first design) and -28.5 dBc at 100 MHz/V. With the clock held low, as the logic holds it outside vctrl_check, it reads under 0.01 mV (runs/mon_kick.*.txt), which the project's row monitor_stopped judges.
- vlo and vhi come from the vctrl_ref ladder with 1 pF on each tap.
