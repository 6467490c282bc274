# vctrl_ref at tt

Command: `signoff sim signoff/donq.toml vctrl_ref --corner tt`, run from /work/main on 2026-12-20.
Wall time 64.9 s, ngspice analysis time 28.9 s (elapsed 63.3 s). The remainder is outside the analyses, in loading the deck and in the reset before each run.

Every figure below comes from the schematic (netlists/vctrl_ref.spice), with no layout.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 13 | 0 | 3 | 5 | 0 |

## Setup

vctrl carries the lpf block and a 0.25 pF estimated load. Two strongarm instances compare vctrl with vlo and vhi as the monitor does, clocked at 100 MHz for nine cycles and then held in reset. hold and holdb come through a sky130_fd_sc_hd__inv_2 each and are asserted at 400 ns, with vctrl and the C1 node starting at a rail. Settling is the time from the hold edge to the last exit from a 2 mV band around the DC value of vmid.

## Results

| Figure | Value |
|---|---|
| vlo, vmid, vhi | 0.5501, 0.8500, 1.1499 V |
| ladder current | 10.06 uA (18.1 uW) |
| settling from 0 V | 62 ns |
| settling from 1.8 V | 84 ns |
| vctrl error 990 ns after hold, from 0 V and from 1.8 V | 0.02 mV, 0.38 mV |
| supply current while holding, 800 to 1000 ns after hold | 177 uA from 0 V, 147 uA from 1.8 V |
| vlo swing from comparator kickback, peak to peak | 13.9 mV and 16.7 mV in the two runs |
