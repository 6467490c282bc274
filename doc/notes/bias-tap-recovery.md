# Slow tap recovery held the loop off lock

The first all-transistor loop that started I ahead settled to a phase error of about 170 ps and stayed there for 400 ns, with vctrl still creeping up (runs/tloop.tt.md, first run). The detector and pump alone deliver the charge that 170 ps calls for (44 fC a cycle in a scratch run of refbuf, pfd and cp with the output held at 1.0 V), and the blocks on vctrl draw under 1 uA. The loop was tracking a drifting oscillator.

In a scratch copy of the vco bench, band 6 held at 0.99 V for 400 ns, the frequency fell by 1.7 MHz and was still falling. The varactor section gates draw charge from the taps when the oscillation starts, vb0 to vb2 dropped by 10 mV, and the 20 uA ladder with the 5.2 pF decoupling of qvco_core took over 300 ns to recover. vb1 is also the input of the bias block's reference loop, so every bias current followed it.

The ladder then went to 160 uA (288 uW). In the same scratch run the taps recovered in about 100 ns, and the frequency was within 0.2 MHz of its final value by 100 ns.

## Tap and reference separated

A tap kick still moved every bias current, because vb1 was the reference loop's input. The loop now takes its 0.85 V (0.473 vdd) from a divider of its own, 20 uA of res_high_po of the same width as the loop's set resistor, with 1 pF on the node and its own enable header. The bias block's ports did not change.

In the bias bench a 40 fC pulse into vb1 raises it by 23 mV. Before the change ibias_vco moved by 0.88 %, ibias_cp by 0.98 % and ibias_cml by 1.0 %. After it none moves by more than 0.01 % at any corner (runs/bias.tt.md).

The tap ladder itself now runs at 320 uA with 0.25 pF on each tap, so that a tap settles in about 3 ns (vco-bench-settling.md). The block draws 902 uW at tt, 290 uW more than before.
