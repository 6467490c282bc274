# qvco_core layout: shorts found by extraction

Magic's extraction and signoff's LVS found these wiring faults while the script was written.

| Symptom | Cause | Fix |
|---|---|---|
| ip shorted to in | the ip crossing wire ran through the metal3 of the I pair's drain stack at the n trunk | the crossing wires have their own channel between the device rows |
| vb1 shorted to vss | a via stack from the shield sat under the vb1 line's vertical | shield stacks sit only where no vertical crosses the shield |
| ip shorted to bi2 | a bias resistor moved down 0.5 um put its top pad under the bi2 gate line | the resistors stayed in place and the trunk end moved on its pad |
| si and sq one device short | the tail bus ended before the outer pair device's source block | the tail bus runs under both pair devices |
