# analysis("static") is false in the transient operating point

- Seen: a test module pinned its phase node with `analysis("static")`. A plain .op gave the pinned 1.5 V, but the initial transient solution put the node at 10 kV, and with `analysis("ic")` at 1e21 V.
- Cause: under ngspice, OpenVAF reports the operating point that starts a transient as part of "tran", not as "static" or "ic", so the 1 F phase node had only gmin to DC.
- Fix: qvco.va pins the phase to phase0 while $abstime is 0, which covers both .op and the transient's own operating point. The first step then starts from phase0 as intended.
