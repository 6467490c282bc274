# qvco_bias bench at tt

Command, run from /work/main on 2026-12-21:

    signoff sim build/work/vcofin/vcofin_tt.toml qvco_bias --corner tt

The scratch configuration lists the project's cells and benches unchanged. Wall time 4 s (two operating points and one 12 ns transient). The bias block feeds the mirror through ibias_vco, and the centre taps are loaded by the real qvco_core and qvco_coils at band 8 and vctrl = 0.85 V, with 14 fF for each cml_buf input. The oscillator starts from a 50 fC kick into ip with a first step of 0.3 fs, as in the vco bench. Every figure comes from the schematic (runs/qvco_bias.tt.txt).

| Devices | Count |
|---|---|
| MOSFETs | 4 |
| Varactors, MIM, resistors, wire capacitors | 0 |

| Figure | Value | Condition |
|---|---|---|
| i_ti_ma | 2.547 | en = vdd, operating point |
| i_tq_ma | 2.547 | en = vdd, operating point |
| v_ti | 0.838 V | centre tap at rest |
| v_ibias | 0.944 V | mirror diode, against the 1.0 V the bias block is sized for |
| i_ti_osc_ma | 2.613 | mean over 8 to 12 ns while oscillating |
| i_tq_osc_ma | 2.613 | the same |
| vco_power_mw | 9.59 | supply current of qvco_bias times vdd while oscillating, against 10 mW |
| i_off_ua | 0.091 | ti plus tq with en = 0 |
