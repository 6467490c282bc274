# Comparator kickback spoiled the settling reference

- Seen: the first bench measured settling against vmid just before hold and reported 6 mV of final error at tt.
- Cause: the monitor comparators had been clocked up to the hold edge, and their kickback had left vmid 6 mV high. The ladder and its 1 pF tap capacitors recover in about 40 ns per time constant.
- Fix: the comparators run for nine cycles and then rest in reset, hold is asserted at 400 ns, and settling is measured against the DC value of vmid.
