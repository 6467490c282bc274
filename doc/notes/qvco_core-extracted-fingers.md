# Extracted core seven times slower than its schematic

- Seen: the vco bench on signoff's own extraction of the drawn core took about 165 s of ngspice time a band at tt, against 22 s on the schematic, so the bench alone would have needed over 2 CPU-hours at three corners.
- Cause: Magic writes every finger as a device of its own, 84 nfet_01v8_lvt and 96 cap_var_lvt instances where the schematic has 16 MOSFETs with nf and 12 varactors with m=8. The varactor model is the costly one.
- Fix: `make layout` merges the parallel fingers of the script's extraction into the schematic's form (tools/merge_fingers.py): one MOSFET with the summed width, nf and junction areas for each set of fingers on the same nets and length, and one varactor with m for each set of equal fingers. Every wiring capacitor stays. signoff takes this netlist through the cell's `extracted` key and checks that it matches the schematic and holds Magic's capacitance (981.8 fF of 987.1 fF). The vco bench then takes 25 s a band.
- The script extracts the flattened cell, because Magic's hierarchical extraction of the generated cells left out all 28 resistors.
