# Latch kept its old state near the sampling point

- Seen: with the sampling point found once from q low and once from q high, the two differed by 30 ps at tt.
- Cause: the inputs cross again within tens of picoseconds of the decision and turn off the winning input device, so rn or rp stopped part way down and the latch did not flip. A NAND latch directly on rn and rp also loaded them unequally by its state.
- Fix: keepers gated by the losing side hold the winning side down, rn and rp drive inverters, and these set the latch through 2 um pull-downs. The two sampling points now agree within 0.01 ps at tt (runs/iq_flop.tt.md) and within 3 ps at the slow corner.
