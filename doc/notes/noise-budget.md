# Jitter budget

The jitter row is judged on an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so we combine simulated sensitivities with device noise from .noise, shape each source with the loop equations of donq/loop.py, and integrate the output phase noise from 10 kHz to 40 MHz at 3.2 GHz. No noiseless transient is read as random jitter. donq/noise.py does the work. The model bench calls `donq.noise.estimate(header, netlist, folder, loop)` at tt, and `make noise` (tools/noise.py) runs the same budget alone and draws doc/phase_noise.png.

## Lock point

The budget is taken at the lock point of a 100 MHz reference, 3.20 GHz. We find it at run time, because the oscillator is still being retuned.

- The band is searched as the logic does it, with vctrl at 0.85 V: four binary steps from the MSB, then the neighbouring code, keeping the nearer. Each point is a transient of the oscillator with its bias block and both CML buffers with their loads, as in the vco bench, 22 cycles at 100 steps a cycle, read over the last ten.
- In the model bench vctrl is one step of the loop's Kvco away from 0.85 V. `make noise` takes a secant step instead and measures Kvco across ±50 mV of the lock point.
- The search reads each point 4 to 7 ns after the start, before the varactor taps have settled. The kicked run at the chosen vctrl then runs about 3 MHz low (3.1968 GHz at tt), about 30 mV of vctrl, which moves none of the noise figures noticeably.

## VCO

We follow the cyclostationary treatment of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee). A charge q injected into a node at phase θ of the I tank shifts the phase by g(θ)·q, and a noise current with its own bias-dependent level at each point of the cycle adds phase drift through g.

### Impulse sensitivity

One transient holds four copies of the oscillator: an unkicked reference and one copy for each kicked node, the tank node ip, the tail node si and the centre tap ti.

- Each kicked copy takes 12 kicks of 5 fC (about 1 % of the tank charge swing), 2 ps wide, 7 cycles apart and stepping 1/12 of a cycle each time, at the same instants in every copy. The run takes 200 steps a cycle, and the kicks start after 8 cycles of warm-up.
- The phase of a copy is read at every rising and falling zero crossing of both I and Q against the reference, and averaged over each cycle. The I and Q average removes the fast I/Q mode.
- After a kick the phase settles through a tail that shrinks by about 0.72 a cycle and takes 20 cycles to come within 1 %. We fit C + A·ρⁿ to cycles 4 to 6 after each kick, with one ρ for the whole record, and take the kick's step as the difference of successive C. Tails of earlier kicks decay with the same ρ and fall into A.
- The steps are fitted with a Fourier series of the I tank phase (harmonics 1 to 4 for ip, 2 and 4 for si and ti).
- The other ports follow from the symmetries of the core. Swapping both tanks' sides half a cycle later gives in, and rotating I into Q a quarter cycle later gives qp, qn, sq and tq.

### Device noise over the cycle

- The reference copy's port voltages (ip, in, qp, qn, si, sq, ti, tq) are sampled at 16 phases of its last cycle. At each phase a frozen copy of the oscillator has its ports held by sources at those voltages, and .noise (sparse solver) reads a sum of the port currents weighted by g at that phase. Each generator's contribution is then its own noise, modulated by the bias point, times its phase sensitivity.
- The cycle mean c0 of a generator's signed contribution converts the noise at the offset frequency itself (flicker and pushing). The rest of the mean square converts the noise near the carrier harmonics, read at the carrier. Signs come from a second run in which a weighted sum of the tail-port currents (weights 1, 2, 4 and 8) is added. Generators whose sign this does not fix count with one sign over the whole cycle, an upper bound. At tt they make 0.025 ps of the VCO figure.
- The varactor gates sit at their DC bias in the frozen copies, so their low-frequency noise is added apart as an upper bound. The gate node with the largest noise voltage is taken to move every varactor together, at the full Kvco.

## Pump, filter and reference

- .noise of the transistor pump with the bias block and the filter, vctrl held at the lock point, gives the noise current into vctrl with the pump on (up and down asserted) and off. The filter's generators are counted at all times.
- The pump is on for the detector's reset pulse, read from a transient of refbuf, pfd and cp at zero phase error (102.4 and 105.9 ps, 1.04 % of a cycle at tt). White generators count with that share d and flicker generators with d², the part of their noise that stays near the offset.
- The reference is taken as -135 dBc/Hz at 10 kHz falling 10 dB a decade to a floor of -150 dBc/Hz. A fall of 20 dB a decade would give 0.170 ps in place of 0.193 ps.
- A current into vctrl reaches the output through Z·2π·Kvco/(s·(1 + G)), the VCO through 1/(1 + G) and the reference through N·G/(1 + G). G uses the nominal pump current times the detector's measured charge slope near zero (1.47).
- Dividers, the detector's timing noise, and the CML buffers and converters after the oscillator are not included, since no run gives their noise yet.

## Results at tt

From runs/noise.tt.txt (`make noise`, schematic, band 3 at 0.8407 V, pump code 1 from PUMP_DEFAULT, Kvco 111.5 MHz/V).

| Source | Jitter (ps rms) | Allocation (ps) |
|---|---|---|
| VCO devices through the ISF | 0.743 | 0.35 |
| Varactor bias, upper bound | 0.087 | in the VCO's |
| Pump and filter | 0.210 | 0.35 |
| Reference | 0.193 | 0.15 |
| Dividers, detector, buffers | not included | 0.1 and 0.3 |
| Total | 0.801 | 0.6 target, 1.5 limit, 1.2 stretch |

The total meets the limit and the stretch row, but the VCO uses twice its allocation. Its bias chain makes 0.71 ps of the 0.74 ps (noise-vco-bias.md).

| Free-running VCO | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| Phase noise (dBc/Hz) | -71.2 | -96.7 | -118.8 |

## Checks of the method

These were run once at tt (scratch runs, schematic) and are not part of the bench.

- The ip steps give Γrms = g_rms·q_max of about 0.68 with q_max = 0.38 pC (495 fF of tank node capacitance at 0.77 V), against 1/√2 for an ideal LC tank.
- 100 µA of DC into ti moved the oscillator by -1.84 MHz, and into ip by -1.85 MHz. The ISF means of the recorded run predict -1.84 and -2.28 MHz. The mean of the ip ISF is 8 % of its rms, so small errors in the steps move it.
- Kicks 24 cycles apart, read after 19 cycles, agree with the fit over cycles 4 to 6 within 2.9 fs rms on steps of 60 to 700 fs. A slower drift of a few fs continues past 20 cycles on some kicks and is not in the ISF.

## CPU

Single-threaded ngspice at tt with every core of the machine busy: 120 to 150 s for `make noise` in all, of which the kicked transient is 95 to 117 s, the lock point search 16 to 24 s (seven points), the frozen copies 4 s, the detector 5 s and the pump 1 s. In the model bench the search needs five points.
