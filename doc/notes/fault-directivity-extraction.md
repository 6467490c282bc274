# Directivity fault against the drawn core

- Seen: in the CI run of commit f26486b the fault directivity (tests/faults/directivity.patch) could not run. The patch rewires the directivity devices in netlists/qvco_core.spice only. With the core drawn, every bench that holds it simulates the extraction of the unpatched layout, and signoff refused it as "not an extraction of this cell" against the patched schematic, so iq_order gave no value instead of failing. signoff's faults check failed, the donq verdict was SIGNOFF FAIL, and the CPU report counted the three voided iq runs as runs without a time. .ci/run exited 1.
- Cause: a planted slip in a drawn block must be planted where the designer would make it, in the layout script as well as the schematic, and rebuilt by `make layout`.
- Fix: the slip is now planted one level up, in netlists/qvco.spice, where the core's qp and qn are connected the other way round to the Q tank. The drawn cell stays as extracted, and its directivity devices then pull Q ahead of I. `signoff run signoff/donq.toml --only faults --items=directivity --out build/work/coord/faultrun` counted 8 wrong-order starts at tt, slow and fast, so iq_order fails as it must. This has not been through a whole .ci/run yet.
