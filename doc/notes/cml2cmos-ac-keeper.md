# AC-coupled keeper moved the mismatch and kept the stall

- Tried: attempt D of qbuf-converter-mismatch.md, a scratch converter with candidate B's devices, the first keeper (1 um PMOS, 0.42 um NMOS), and the keeper half that drives pa (xkbp, xkbn) taking its gate kb through 20 fF of MIM from pb (3.2 x 3.2 um). A 51 kohm res_high_po (0.35 x 50 um) from pa to kb biases that gate. At DC the keeper half is then an inverter with its input tied to its output, so the latch of cml2cmos-dc-latch.md has no loop gain, while at 3.2 GHz kb follows pb (a 1.1 ns time constant).
- Seen: the iq deck's operating point at fast converged directly (234 iterations, bands 0 and 15) with each converter resting at its single mid-level point (clk0 at 1.40 V). But the whole IP at fast (whole_ip netlist, code 32) still failed source stepping and did not finish its transient operating point within 300 s in band 0 or band 15. In the qbuf bench at slow seed 5 failed source stepping, and its transient operating point overflowed the varactor model (out of range for cosh). The other seeds gave a worst of 6.61 degrees (seed 7, clk0 to clk90, all four cases of that seed between 5.56 and 6.61), against 4.17 for B.
- Cause: a DC-unique converter is not enough for the whole IP, which stalls in the transient operating point for reasons we did not find (cml2cmos-dc-latch.md). The worse seed 7 was not analysed. kb now swings about the mean of pa instead of the trip point, and the keeper half's delay and mismatch act on pa through a different path than before.
- Fix: dropped. The present converter stays.
