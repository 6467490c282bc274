# Strong keeper added hysteresis

- Seen (scratch runs at tt): with the cross-coupled keeper at half the width of the input inverters, pa switched about 70 ps after the buffer crossed, and the converter delay rose by about 20 ps.
- Cause: the input inverters must overpower the keeper before the pair can flip, so a strong keeper acts as a latch with hysteresis. It also burned 0.17 mW more.
- Fix: the keeper is a minimum NMOS and a 1 um PMOS. It still holds pa and pb apart. The strong keeper had cut the duty's sensitivity to the buffer common mode only from 7.6 % to 5 % per 100 mV, which did not pay for its delay.
