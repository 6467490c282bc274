# Slow tap recovery held the loop off lock

The first all-transistor loop that started I ahead settled to a phase error of about 170 ps and stayed there for 400 ns, with vctrl still creeping up (runs/tloop.tt.md, first run). The detector and pump alone deliver the charge that 170 ps calls for (44 fC a cycle in a scratch run of refbuf, pfd and cp with the output held at 1.0 V), and the blocks on vctrl draw under 1 uA. The loop was tracking a drifting oscillator.

In a scratch copy of the vco bench, band 6 held at 0.99 V for 400 ns, the frequency fell by 1.7 MHz and was still falling. The varactor section gates draw charge from the taps when the oscillation starts, vb0 to vb2 dropped by 10 mV, and the 20 uA ladder with the 5.2 pF decoupling of qvco_core took over 300 ns to recover. vb1 is also the input of the bias block's reference loop, so every bias current followed it.

The ladder now runs at 160 uA (288 uW). In the same scratch run the taps recover in about 100 ns, and the frequency is within 0.2 MHz of its final value by 100 ns. Whether vb1 should stay the reference loop's input is left for the corners issue.
