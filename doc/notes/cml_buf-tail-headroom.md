# Buffer tail fell into triode

- Seen (scratch runs at tt): the first buffer (nfet_01v8_lvt pair of 6 um, tail of 104 um at L = 0.5 um mirrored from a 4 um diode) carried about 1 mA where 1.2 mA was meant, with the tail node at 0.22 V and the tail in triode.
- Cause: at a 1.1 V tank common mode the pair needs about 0.82 V of gate drive (its threshold is 0.62 V with the source lifted), which leaves 0.25 V or less for the tail. A tail at that length and overdrive needed more.
- Fix: the diode and tail went to L = 0.35 um with an 8 um diode, so the tail's saturation voltage is near 0.15 V, and the pair to 10 um. The tail now stays at 0.26 V or above (runs/cml_buf.tt.md). A wider pair would buy more headroom, but it loads the tank more (22 fF at 16 um against 14 fF at 10 um).
- Later: the fix held only for a 1.1 V tank. At the oscillator's 0.7 V the tail averaged 0.18 V and the buffer's output common mode rose (duty-tank-common-mode.md). The present buffer couples the tank in through MIM and biases the pair's gates a diode plus about 0.35 V above ground, which leaves the tail 0.24 V or more at every corner (cml_buf-design.md, runs/cml_buf.{tt,slow,fast}.txt).
