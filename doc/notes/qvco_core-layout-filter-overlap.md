# qvco_core layout: tap filters overlapping

With the three 11 um tap filters (xdb0..xdb2) placed 10 um apart, `signoff extract` reported vb0, vb1 and vb2 shorted, while Magic's own extraction of the cell hierarchy did not.

Cause: each MIM cell is 12.9 um wide, so neighbouring capacitors overlapped. In the flattened GDS their capm and top plates merged into one net.

Fix: the filters are placed 15 um apart, which leaves 2.1 um between bottom plates. The flat extraction in signoff is the one to trust for shorts between generated cells.
