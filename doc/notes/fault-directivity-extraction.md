# Directivity fault against the drawn core

- Seen: in the CI run of commit f26486b the fault directivity (tests/faults/directivity.patch) could not run. The patch rewires the directivity devices in netlists/qvco_core.spice only. With the core drawn, every bench that holds it simulates the extraction of the unpatched layout, and signoff refused it as "not an extraction of this cell" against the patched schematic, so iq_order gave no value instead of failing. signoff's faults check failed, the donq verdict was SIGNOFF FAIL, and the CPU report counted the three voided iq runs as runs without a time. .ci/run exited 1.
- Cause: a planted slip in a drawn block must be planted where the designer would make it, in the layout script as well as the schematic, and rebuilt by `make layout`.
- Fix: not made yet. The patch must also cross the directivity gate wires in layout/qvco_core.tcl (qp and qn swapped at xdi1 and xdi2, ip and in at xdq1 and xdq2), and its [[fault]] entry needs build = "make layout".
- A second way, not tried: plant the slip one level up, in netlists/qvco.spice, by connecting the core's qp and qn the other way round to the Q tank. The drawn cell stays as extracted, and the directivity devices then pull Q ahead of I.
