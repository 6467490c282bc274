# MIM-coupled buffer took nanoseconds to find its bias

- Seen: in scratch copies of the duty deck, the first MIM-coupled buffer (gate bias node decoupled by 0.45 pF of MIM) was still drifting after 7.5 ns. The gates' mean moved by 30 mV and the buffer's output common mode by 180 mV over the run, and clk0 and clk180 differed by up to 12 % of duty.
- Cause: two start-up transients. The tank sources started 45 degrees from a crossing, so the coupling capacitors were charged at the operating point to a differential error of about 0.4 V, and the second harmonic's value at the start put a common-mode error of up to 0.25 V on both gates. The common-mode error leaves through both 14 kohm resistors into the bias node, and with 0.45 pF on that node its time constant was about 4 ns.
- Fix: the bias node carries no decoupling capacitor, because the gates' 3.2 GHz currents cancel there and only the second harmonic reaches it. The duty, cml_buf and cml2cmos benches start the tank where the second harmonic crosses zero, which leaves the I buffer almost no differential error and the Q buffer a differential one that decays with a 1 ns pole. The duty bench's first 24 cycles then settle the coupling (16 were too few for the Q converters).
