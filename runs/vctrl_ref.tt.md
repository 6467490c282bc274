# vctrl_ref at tt

Command: `signoff sim build/work/duty/duty.toml vctrl_ref --corner tt -j 1` (a scratch configuration equal to signoff/donq.toml for this bench), run from /work/main on 2026-12-21.
CPU time 10.10 s user, wall time 10.4 s, ngspice's own elapsed time 9.3 s.

Every figure below comes from the schematic (netlists/vctrl_ref.spice), with no layout. runs/vctrl_ref.slow.txt and runs/vctrl_ref.fast.txt hold the other corners.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 13 | 0 | 3 | 5 | 0 |

## Setup

vctrl carries the lpf block and a 0.25 pF estimated load. Two strongarm instances compare vctrl with vlo and vhi as the monitor does, clocked at 100 MHz for nine cycles and then held in reset. hold and holdb come through a sky130_fd_sc_hd__inv_2 each and are asserted at 400 ns, with vctrl and the C1 node starting at a rail. Each run lasts 1 us with steps of 100 ps at most. Settling is the time from the hold edge to the last exit from a 2 mV band around the DC value of vmid. The error is read 590 ns after the hold edge and the supply current over 500 to 600 ns after it.

## Results

| Figure | Value |
|---|---|
| vlo, vmid, vhi | 0.5501, 0.8500, 1.1499 V |
| ladder current | 10.06 uA (18.1 uW) |
| settling from 0 V | 62.5 ns |
| settling from 1.8 V | 83.8 ns |
| vctrl error 590 ns after hold, from 0 V and from 1.8 V | 0.07 mV, 0.53 mV |
| supply current while holding, 500 to 600 ns after hold | 184 uA from 0 V, 138 uA from 1.8 V |
| vlo swing from comparator kickback, peak to peak | 13.9 mV and 16.7 mV in the two runs |

With the hold asserted at 100 ns in place of 400 ns, a scratch run gave 25.9 and 72.9 ns of settling, so the figure depends on how long vctrl has floated before the hold. The bench keeps 400 ns.
