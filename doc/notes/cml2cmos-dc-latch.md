# Converter keeper latches at the operating point

- Seen: with the widened converter of qbuf-converter-mismatch.md (candidate B with the first keeper) the iq bench at fast ran the band 15 cases and then sat in ngspice's transient operating point for the band 0 rest case (stopped after more than 2 CPU-minutes, while the whole bench takes 70 s with the present converter). Every run of that deck failed source stepping first. With the present converter source stepping completes in the same deck.
- Where: scratch operating-point decks cut from the iq bench at fast, band 0.

| Deck | Present converter | Widened converter |
|---|---|---|
| Oscillator, bias and buffers alone | | direct, 231 iterations |
| Converters and phase loads, tank nodes on sources, direct attempt skipped | source stepping completed | source stepping failed |
| The same with the two iq_dummy removed | | source stepping completed |
| The same with iq_flop removed | | source stepping failed |
| The same with the iq_dummy clocks on a DC source (0, vdd/2 or vdd) | | source stepping completed |
| Converters and phase loads, direct attempt allowed | source stepping completed | direct failed, source stepping failed |
| The same without duty_det | | direct, 219 iterations |
| The same without any load | | direct, 146 iterations |

- Cause: at DC ga and gb sit at the replica's trip point, so both input inverters are at their highest gain and the keeper makes a latch of pa and pb. Below about 1.2 V of supply ga and gb differ by under 1.5 mV, and the latch alone picks the state. A DC sweep of vdd from 0.3 to 1.89 V on the converter deck above (widened converter, code 0) put clk90 on the other rail at 44 of 319 points. Source stepping follows one solution as the supplies rise and fails where that solution ends. Without the iq_dummy loads on clk90 and clk270 it still recovers, with them it does not. At full supply the present converter is bistable as well: alone at fast and code 0 it rests with pa at 0.897 V and pb at 0.790 V although ga is 9 mV above gb, so the keeper holds it against its inputs. It happens to take a branch that source stepping can follow.
- .nodeset inside the subcircuit does not help. ngspice-45 expands it for every instance (checked with listing), but three sets of values for the converter nodes (both latch states, and all nodes near the trip point) left the iteration count and the result unchanged. As far as we know ngspice holds nodesets only during its first iterations, and the failure comes later.
- The whole IP (the model bench's whole_ip netlist, code 32, fast, operating point only) fails source stepping with every converter, including none at all, and relies on the transient operating point. That finishes in 7.5 to 11.2 s with the present converter and without converters. With the widened converter it did not finish within 300 s in band 0 (band 15 finished in 12.8 s). It also did not finish with the converters' outputs moved off their loads, so the loads are not the cause there. A single widened converter at rest, kicked into pb, settles and does not oscillate (6 ns transient at tt and fast). We did not find why the transient operating point stalls.
- Fix: open. Breaking the keeper loop at DC makes the iq deck converge directly but not the whole IP (cml2cmos-ac-keeper.md). The present converter stays.
