# Widened converter stopped the operating point at fast

- Seen: the widened converter of qbuf-converter-mismatch.md (candidate B) went into the netlist with the duty bench's 48-cycle first run. The model bench at fast then ran past its 16-minute limit: in its divider deck (oscillator, buffers, three converters, div4_tspc, div8_static) source stepping failed and ngspice's transient operating point did not finish. With B's keeper (2 um PMOS, 0.84 um NMOS) back at its first size (1 um, 0.42 um) that deck ran, and the model bench passed at tt, slow and fast, but other decks failed in the same way: at fast two qbuf seeds, the iq bench and the loop bench's locked run sat in the transient operating point for over ten minutes, and at tt two qbuf seeds overflowed the varactor model there. The same decks had run at every corner with the first converter.
- Cause: at DC both inverter inputs of every converter sit at their trip points through the bias resistors, so each converter rests on the unstable middle of its inverters and keeper, beside the oscillator's own unstable rest point. Twice the input devices add enough gain that the stepping methods lose their way. Later scratch decks narrowed this down (cml2cmos-dc-latch.md): the keeper latches at DC and source stepping fails on the converters and their iq_dummy loads, while the whole IP's stall in the transient operating point remains unexplained.
- Fix: none yet. The first converter is back in netlists/cml2cmos.spice, and quad_err stays missed at slow. A widened converter needs a start that does not sit on the trip points, for example .nodeset values for its inverter outputs in every deck, or a bias that keeps one side off at DC, and every deck with the whole IP must then run at every corner.
