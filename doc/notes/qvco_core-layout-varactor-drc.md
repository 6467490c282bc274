# qvco_core layout: varactor and Magic's full rules

The KLayout deck passes the layout, but Magic's full rules on the flattened GDS flagged every varactor finger.

- varac.5 (well overlap of varactor poly, 192 marks). Read back from GDS, the poly heads of each finger count as varactor poly, and the generator's well ends 0.015 um past them. Fix: the cells are drawn without a guard ring and the script carries each finger's well 0.3 um past its heads. These marks are gone.
- licon.16 (all taps must be contacted, 96 marks, one on every varactor gate). Open. The kit's Magic technology file lists the varactor type among the n taps (allnactivetap), and its licon.16 check marks each varactor gate as a tap without a contact. A lone `sky130_fd_pr__cap_var_lvt` cell from the kit's generator (w 7.3, l 0.18, nf 4), checked the same way, gives the same four marks per cell, so no drawing of this device clears the rule.

signoff's drc check therefore fails on qvco_core with licon.16 alone, and needs a pending row that names this tool limit.
