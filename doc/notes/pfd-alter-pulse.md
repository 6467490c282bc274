# Divider clock not changed by alter

- Seen: after `alter @vclk[pulse] = [ ... ]` with the period for 720 MHz, up and dn were both on about 1.1 % of the time, as at equal frequencies (scratch copy of the bench deck, schematic, tt).
- Cause: the source kept its 800 MHz period. The vector was written with `$&v(vdd)[0]` inside the brackets, and the alter did not take effect.
- Fix: the clock period is a parameter (fclk), set with alterparam followed by reset.
