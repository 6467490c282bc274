# Behavioural quadrature VCO

model/qvco.va is a phase-domain oscillator for OpenVAF. The I phase is the voltage of an internal node (`phase`, in radians) on a 1 F capacitor fed with a current of 2π·f, so the model has no event function and runs in ngspice's continuous-time solver. The four outputs and the divided output are smooth squares of that phase:

- ip, qp, in, qn are vdd/2 · (1 + tanh(sharp · sin(φ − k·π/2))) for k = 0, 1, 2, 3, so I leads Q by 90°.
- div is the same square of φ/32, rising when φ is a multiple of 64π.

We build it with

```
openvaf model/qvco.va -o build/model/qvco.osdi
```

and load it in ngspice with `osdi build/model/qvco.osdi` in .spiceinit, or `pre_osdi` in a .control block. An instance is an N line with a .model card of type qvco.

## Ports and parameters

| Port | Direction | Function |
|---|---|---|
| ip, in, qp, qn | out | four phases, rail to rail |
| div | out | divide-by-32 of the I phase |
| vctrl | in | tuning voltage, read against vss |
| b0, b1, b2, b3 | in | band code, CMOS levels, b0 is the LSB |
| vdd, vss | in | output swing and logic threshold (vdd/2) |

| Parameter | Default | Meaning |
|---|---|---|
| phase0 | 0 | I phase at t = 0 (rad) |
| sharp | 4 | tanh gain of the four phases (about 28 ps 10-90 % at 3.12 GHz) |
| sharp_div | 40 | tanh gain of div (about 90 ps 10-90 %) |
| phases_on | 1 | 0 holds ip, in, qp and qn at vss |
| div_delay | 0 | delay of div behind the I phase (s) |
| c_vctrl | 0 | varactor load on vctrl (F) |
| vc0 to vc10 | 0, 0.2, 0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3, 1.5, 1.8 V | tuning grid |
| fb_k | planned tt tuning | frequency of band b at vctrl = vck (Hz) |

The band code is b0 + 2·b1 + 4·b2 + 8·b3, with each bit read as 1 above vdd/2. A set bit lowers the frequency, so band 0 is the highest. The frequency is linear between grid points and continues along the end segments outside vc0 to vc10.

Long runs set phases_on = 0. The four phases then sit at vss and the time step follows div and the reference, not the 3.2 GHz outputs. div_delay stands for the buffer, converter and divider chain. It enters as a phase, div following sin((φ − 2π·f·div_delay)/32), because absdelay is wrong under OpenVAF. c_vctrl draws c_vctrl·dV/dt from vctrl, so a loop with transistor pump and filter around the model still sees the varactors' share of C2.

## Table form

OpenVAF rejects array parameters (see model-openvaf-arrays.md), so the table is 176 scalar parameters fb_k, laid out one band to a row. An analog function `tune` interpolates one row over the grid, and a case on the band code picks the row. A fit from the vco bench writes the same names on the .model card of its corner, and the grid can move with it (for example vc10 = 1.71 V at slow).

## Planned table

The values in the file are the planned tt tuning, built as follows:

- Each band spans its width w between 0.4 and 1.3 V, and w scales as f³ from 66.1 MHz at 3.15 GHz (50 MHz for band 15, 84 MHz for band 0).
- Adjacent bands overlap by 45 % of their mean width, and the whole set covers 2.850 to 3.450 GHz.
- Inside the window the segment slopes are 0.8, 1.0, 1.15, 1.15, 1.0 and 0.8 times their mean, so the local Kvco varies by 1.15:1 over 0.55 to 1.15 V.
- Outside the window the slopes fall to 0.35 and then 0.1 of the window mean.

The local Kvco over 0.55 to 1.15 V comes to 57 to 65 MHz/V in band 15 and 95 to 109 MHz/V in band 0. In band 7, which holds 3.12 GHz nearest 0.85 V, it is 73 to 84 MHz/V, and 3.12 GHz falls at 0.7845 V.

## Checks

These were run with the built OSDI file in ngspice at 6 ps maximum step:

- Each of the 16 codes at 0.1, 0.85 and 1.7 V gave the table value (extrapolated where outside the grid) within 0.02 MHz, measured over 60 cycles.
- Band 7 at 0.7845 V ran at 3.119998 GHz over 3600 cycles, with div at exactly 1/32 of it and qp 90° behind ip.
- With phases_on, div_delay and c_vctrl added at their defaults, bloop (`signoff sim tools/swaps.toml bloop --corner tt`) gave the same figures as runs/bloop.tt.txt: 92 held cycles, 184.62 ns to settle, -14.64 ps held error.

## Limits

- div_delay is taken at the present frequency, so a frequency step moves div by 2π·Δf·div_delay at once instead of after the delay. At 0.8 ns and 1 MHz that is 5 mrad of the VCO phase, 0.25 ps.
- The phase node reaches about 2·10⁴ V in a 1.1 µs run, and ngspice tolerances are relative to that value. The node is linear, and the 3600-cycle check above found no frequency error from it.
- The model draws no supply current.
