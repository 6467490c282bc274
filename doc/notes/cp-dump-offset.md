# Charge sharing from the keeper offset

- Seen: a locked pulse pair at out = 1.15 V delivered -1.8 fC in a scratch run (schematic, tt), with the dump node 14 mV below out before each pulse.
- Cause: at 1.15 V the PMOS switches are in triode, so up_common follows the dump node, and an estimated 150 fF on that node moved by 14 mV at each switch-over. The 14 mV came from the idle mismatch current (down 4 uA above up) flowing into a keeper with 2 to 6 kOhm of closed-loop output resistance.
- Fix: the PMOS diode and copy are 0.8 % narrow, which centres up against down at 0.85 V, the keeper pair is 40 um at L = 1 um in weak inversion with 50 uA of tail, and 1 pF of MIM sits on the dump node. The same pulse pair now delivers -1.23 fC (runs/cp.tt.md, schematic).
