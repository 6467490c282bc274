# QVCO: tanks locked in phase

- Seen: with 2 nH tank coils and a separate current feed into each centre tap, both tanks settled in phase at every band. A start kicked into quadrature drifted to 0 degrees within 20 ns.
- Cause: the swing was current-limited, so the odd mode had no amplitude advantage, and the centre taps looked high-impedance to the second-harmonic common-mode current in both modes.
- Fix: 5 nH coils, so that 2.5 mA per tank drives the swing to its voltage limit, and a strap between the two centre taps in qvco_coils. The strap is a virtual ground for the anti-phase second harmonics only. With the final directivity devices, starts kicked in phase reach quadrature within 3 ns (qvco-iq-starts.md).
