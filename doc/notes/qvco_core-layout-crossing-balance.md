# qvco_core layout: directivity crossing balance

The directivity gates are wired crosswise between the halves (qp to xdi1, in to xdq1, qn to xdi2, ip to xdq2), so the mirror does not balance them by itself. Three routings were extracted in turn:

| Routing | ip less qp (fF) | in less qn (fF) |
|---|---|---|
| each wire on its own row, ip's wire crossing the I half at the pair row | 3.45 | 0.96 |
| all four in one channel between the two device rows | 0.72 | 0.10 |
| the same channel, ip and qp at one height in their own halves, stepping apart near the axis | 0.16 | 0.29 |

Cause of the first result: ip's wire passed over the I pair's source blocks and drain stacks, which added 2.2 fF towards si and 0.7 fF towards in that qp's wire did not see. In the second, ip ran next to the pair gates and qp did not.

Fix: the third routing, which is the one drawn (figures of the final layout). With 1 fF on each Q node moving the I/Q phase by 0.15 degrees at band 8 and tt, the remaining 0.3 fF is worth under 0.05 degrees.
