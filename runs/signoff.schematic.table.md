| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, lowest band, control window 0.4 to 1.3 V (95.3 MHz times 32) | at most 3.0496 | 3.0181 | GHz | fast | 2.7276 | 3.0181 | met on the schematic |
| highest frequency reached, highest band, control window 0.4 to 1.3 V | at least 3.2 | 3.3403 | GHz | slow | 3.3403 | 3.6284 | met on the schematic |
| least overlap of adjacent bands, as a share of the narrower band | at least 0.25 | 0.43504 |  | fast | 0.43504 | 0.47202 | met on the schematic |
| closed-loop -3 dB bandwidth, reference phase to output phase | at least 1.5, at most 4.5 | 1.85 | MHz | fast | 1.85 | 3.57 | met on the schematic |
| closed-loop jitter peaking | at most 2 | 1.342 | dB | fast | 0.55 | 1.342 | met on the schematic |
| cold start to lock, band search and duty trim included | at most 40 | 22.778 | us | tt | 19.914 | 22.778 | met on the schematic |
| integrated rms jitter 10 kHz to 40 MHz, estimated from simulated sensitivities and device noise | at most 1.5 | 0.323 | ps | tt | 0.323 | 0.323 | met on the schematic |
| integrated rms jitter 10 kHz to 40 MHz (stretch) | at most 1.2 | 0.323 | ps | tt | 0.323 | 0.323 | met on the schematic (stretch) |
| reference spur at the output, from locked detector-and-pump ripple and the measured VCO gain | at most -42 | -87.7 | dBc | slow | -90.32 | -87.7 | met on the schematic |
| untrimmed I-Q phase error at the CMOS outputs, 0.2 % tank capacitance offset included | at most 5 | 5.2187 | deg | slow sample 6 | 0.2687 | 5.2187 | missed on the schematic |
| untrimmed I-Q phase error at the CMOS outputs (stretch) | at most 3 | 5.2187 | deg | slow sample 6 | 0.2687 | 5.2187 | missed on the schematic (stretch) |
| duty cycle of each of the four phases after trim, detector offset included | at least 49, at most 51 | 49.353 | % | slow sample 3 | 49.353 | 50.636 | met on the schematic |
| duty cycle of each phase before trim (printed, not judged) | no limit | 48.376 | % | tt sample 1 | 40.798 | 52.239 | measured on the schematic (stretch) |
| starts kicked I ahead, Q ahead and in phase that do not end with I ahead and the I-leads-Q flop agreeing | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| whole IP in lock, four phases into their loads | at most 50 | 25.822 | mW | tt | 25.822 | 25.822 | met on the schematic |
| all-transistor loop started from preset codes with a phase error, reference cycles held in lock at the end | at least 30 | 72 |  | tt | 72 | 72 | met on the schematic |
| settling run with behavioural oscillator and dividers fitted at the corner, reference cycles held in lock at the end | at least 30 | 70 |  | fast | 70 | 134 | met on the schematic |
| ten reference cycles on transistors started in lock, worst count error of VCO cycles per divided cycle | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| ten reference cycles on transistors after a reference phase step, share of the phase error removed | at least 5 | 47.69 | % | fast | 47.69 | 66.57 | met on the schematic |
| model against transistors on the response to a reference phase step, worst difference as a share of the step | at most 20 | 3.33 | % | slow | 0.39 | 3.33 | met on the schematic |
| failed checks of the self-checking logic testbench | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-route violations of the logic in the stock flow | at most 0 |  |  |  |  |  | not measured |
| antenna violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| iq_flop reads 1 when clk90 rises a quarter period after clk0 (I leads) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| iq_flop reads 0 when clk90 rises a quarter period before clk0 (Q leads) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| pump up against down current, worst over codes 0 to 3 and out from 0.55 to 1.15 V | at most 3 | 1.2957 | % | fast | 1.0068 | 1.2957 | met on the schematic |
| clock-pin charge of the dummy on clk90, clk180 and clk270 over that of iq_flop on clk0 | at least 0.95, at most 1.05 | 1.0344 |  | slow | 1.0022 | 1.0344 | met on the schematic |
| shortest first fb_clk period after the reset release, every release case including the recovery boundary | at least 9.99 | 10 | ns | slow | 10 | 10 | met on the schematic |
| divide-by-4 at 4.485 GHz, 1.15 times a 3.9 GHz top band | at least 3.99, at most 4.01 | 4 |  | tt | 4 | 4 | met on the schematic |
| vctrl ripple in lock with the monitor comparators' clock held low | at most 1 | 0.0058 | mV | slow | 0 | 0.0058 | met on the schematic |
| bands whose settled frequency rises at every grid step from 0.4 to 1.3 V | at least 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| highest settled frequency with vctrl inside the lock window, 0.55 to 1.15 V | at least 3.2 | 3.331 | GHz | slow | 3.331 | 3.6146 | met on the schematic |
| highest settled frequency inside the lock window before extraction, with room for the wiring, which lowers every band by one to three percent | at least 3.3 | 3.331 | GHz | slow | 3.331 | 3.331 | met on the schematic |
| lowest settled frequency with vctrl inside the lock window, 0.55 to 1.15 V | at most 3.0496 | 3.0282 | GHz | fast | 2.739 | 3.0282 | met on the schematic |
| least overlap of adjacent bands inside the lock window, as a share of the narrower band's span there | at least 0.15 | 0.16248 |  | fast | 0.16248 | 0.22953 | met on the schematic |
| worst distance of a vco bench read from its point's extrapolated final frequency | at most 1 | 0.51394 | MHz | slow | 0.1823 | 0.51394 | met on the schematic |
| input-referred offset of the duty comparator at 0.9 V, mean plus and minus three sigma over the fixed seeds | at least -6.3, at most 6.3 | -4.9285 | mV | tt, 3sigma of 8 samples | -4.9285 | 4.6551 | met on the schematic |
| cold starts in which the lock bit rises before the phase criterion holds | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
