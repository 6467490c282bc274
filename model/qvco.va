// Phase-domain quadrature VCO with band-coded tuning and a divide-by-32 output.
`include "constants.vams"
`include "disciplines.vams"

module qvco(ip, in, qp, qn, div, vctrl, b0, b1, b2, b3, vdd, vss);
inout ip, in, qp, qn, div, vctrl, b0, b1, b2, b3, vdd, vss;
electrical ip, in, qp, qn, div, vctrl, b0, b1, b2, b3, vdd, vss;
electrical phase;                               // I phase in rad, on a 1 F node

parameter real phase0 = 0.0;                    // I phase at t = 0 (rad)
parameter real sharp = 4.0 from (0:inf);        // tanh gain of the four phases
parameter real sharp_div = 40.0 from (0:inf);   // tanh gain of div
parameter integer phases_on = 1 from [0:1];     // 0 holds ip, in, qp and qn at vss
parameter real div_delay = 0.0 from [0:inf);    // buffer, converter and divider delay (s)
parameter real c_vctrl = 0.0 from [0:inf);      // large-signal varactor load on vctrl (F)

// TUNING GRID (V)
parameter real vc0 = 0.0, vc1 = 0.2, vc2 = 0.4, vc3 = 0.55, vc4 = 0.7, vc5 = 0.85,
               vc6 = 1.0, vc7 = 1.15, vc8 = 1.3, vc9 = 1.5, vc10 = 1.8;

// FREQUENCY TABLE (Hz)
// fb_k is the frequency of band b at vctrl = vck. The defaults are the planned tt
// tuning. benches/model.py writes the fitted table of its corner on the model card.
parameter real f0_0 = 3.3580e9, f0_1 = 3.3598e9, f0_2 = 3.3663e9, f0_3 = 3.3777e9, f0_4 = 3.3919e9, f0_5 = 3.4082e9,
               f0_6 = 3.4245e9, f0_7 = 3.4387e9, f0_8 = 3.4500e9, f0_9 = 3.4565e9, f0_10 = 3.4593e9;
parameter real f1_0 = 3.3148e9, f1_1 = 3.3166e9, f1_2 = 3.3228e9, f1_3 = 3.3337e9, f1_4 = 3.3474e9, f1_5 = 3.3630e9,
               f1_6 = 3.3787e9, f1_7 = 3.3923e9, f1_8 = 3.4032e9, f1_9 = 3.4095e9, f1_10 = 3.4122e9;
parameter real f2_0 = 3.2733e9, f2_1 = 3.2750e9, f2_2 = 3.2810e9, f2_3 = 3.2915e9, f2_4 = 3.3046e9, f2_5 = 3.3197e9,
               f2_6 = 3.3347e9, f2_7 = 3.3478e9, f2_8 = 3.3583e9, f2_9 = 3.3643e9, f2_10 = 3.3669e9;
parameter real f3_0 = 3.2333e9, f3_1 = 3.2349e9, f3_2 = 3.2407e9, f3_3 = 3.2508e9, f3_4 = 3.2634e9, f3_5 = 3.2779e9,
               f3_6 = 3.2924e9, f3_7 = 3.3051e9, f3_8 = 3.3152e9, f3_9 = 3.3209e9, f3_10 = 3.3234e9;
parameter real f4_0 = 3.1947e9, f4_1 = 3.1963e9, f4_2 = 3.2019e9, f4_3 = 3.2116e9, f4_4 = 3.2237e9, f4_5 = 3.2377e9,
               f4_6 = 3.2517e9, f4_7 = 3.2639e9, f4_8 = 3.2736e9, f4_9 = 3.2792e9, f4_10 = 3.2816e9;
parameter real f5_0 = 3.1575e9, f5_1 = 3.1590e9, f5_2 = 3.1644e9, f5_3 = 3.1738e9, f5_4 = 3.1855e9, f5_5 = 3.1990e9,
               f5_6 = 3.2125e9, f5_7 = 3.2242e9, f5_8 = 3.2336e9, f5_9 = 3.2390e9, f5_10 = 3.2413e9;
parameter real f6_0 = 3.1215e9, f6_1 = 3.1230e9, f6_2 = 3.1282e9, f6_3 = 3.1372e9, f6_4 = 3.1486e9, f6_5 = 3.1616e9,
               f6_6 = 3.1746e9, f6_7 = 3.1859e9, f6_8 = 3.1950e9, f6_9 = 3.2002e9, f6_10 = 3.2024e9;
parameter real f7_0 = 3.0867e9, f7_1 = 3.0882e9, f7_2 = 3.0932e9, f7_3 = 3.1019e9, f7_4 = 3.1129e9, f7_5 = 3.1255e9,
               f7_6 = 3.1380e9, f7_7 = 3.1490e9, f7_8 = 3.1577e9, f7_9 = 3.1627e9, f7_10 = 3.1649e9;
parameter real f8_0 = 3.0531e9, f8_1 = 3.0545e9, f8_2 = 3.0594e9, f8_3 = 3.0678e9, f8_4 = 3.0784e9, f8_5 = 3.0906e9,
               f8_6 = 3.1027e9, f8_7 = 3.1133e9, f8_8 = 3.1218e9, f8_9 = 3.1266e9, f8_10 = 3.1287e9;
parameter real f9_0 = 3.0206e9, f9_1 = 3.0219e9, f9_2 = 3.0266e9, f9_3 = 3.0348e9, f9_4 = 3.0450e9, f9_5 = 3.0568e9,
               f9_6 = 3.0686e9, f9_7 = 3.0788e9, f9_8 = 3.0870e9, f9_9 = 3.0917e9, f9_10 = 3.0937e9;
parameter real f10_0 = 2.9890e9, f10_1 = 2.9903e9, f10_2 = 2.9949e9, f10_3 = 3.0028e9, f10_4 = 3.0127e9, f10_5 = 3.0241e9,
               f10_6 = 3.0355e9, f10_7 = 3.0454e9, f10_8 = 3.0533e9, f10_9 = 3.0579e9, f10_10 = 3.0598e9;
parameter real f11_0 = 2.9585e9, f11_1 = 2.9597e9, f11_2 = 2.9641e9, f11_3 = 2.9718e9, f11_4 = 2.9814e9, f11_5 = 2.9925e9,
               f11_6 = 3.0035e9, f11_7 = 3.0131e9, f11_8 = 3.0208e9, f11_9 = 3.0252e9, f11_10 = 3.0271e9;
parameter real f12_0 = 2.9288e9, f12_1 = 2.9301e9, f12_2 = 2.9343e9, f12_3 = 2.9418e9, f12_4 = 2.9511e9, f12_5 = 2.9618e9,
               f12_6 = 2.9725e9, f12_7 = 2.9818e9, f12_8 = 2.9892e9, f12_9 = 2.9935e9, f12_10 = 2.9953e9;
parameter real f13_0 = 2.9001e9, f13_1 = 2.9012e9, f13_2 = 2.9054e9, f13_3 = 2.9126e9, f13_4 = 2.9216e9, f13_5 = 2.9320e9,
               f13_6 = 2.9424e9, f13_7 = 2.9514e9, f13_8 = 2.9587e9, f13_9 = 2.9628e9, f13_10 = 2.9646e9;
parameter real f14_0 = 2.8721e9, f14_1 = 2.8733e9, f14_2 = 2.8773e9, f14_3 = 2.8843e9, f14_4 = 2.8931e9, f14_5 = 2.9032e9,
               f14_6 = 2.9132e9, f14_7 = 2.9220e9, f14_8 = 2.9290e9, f14_9 = 2.9330e9, f14_10 = 2.9348e9;
parameter real f15_0 = 2.8450e9, f15_1 = 2.8461e9, f15_2 = 2.8500e9, f15_3 = 2.8568e9, f15_4 = 2.8653e9, f15_5 = 2.8751e9,
               f15_6 = 2.8849e9, f15_7 = 2.8934e9, f15_8 = 2.9002e9, f15_9 = 2.9041e9, f15_10 = 2.9058e9;

real vtune, vmid, freq, half, pinned, on;
integer band;

// Piecewise linear over the grid, extended by the end segments
analog function real tune;
  input v, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10;
  real v, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10;
  begin
    if (v < vc1)
      tune = y0 + (y1 - y0) * (v - vc0) / (vc1 - vc0);
    else if (v < vc2)
      tune = y1 + (y2 - y1) * (v - vc1) / (vc2 - vc1);
    else if (v < vc3)
      tune = y2 + (y3 - y2) * (v - vc2) / (vc3 - vc2);
    else if (v < vc4)
      tune = y3 + (y4 - y3) * (v - vc3) / (vc4 - vc3);
    else if (v < vc5)
      tune = y4 + (y5 - y4) * (v - vc4) / (vc5 - vc4);
    else if (v < vc6)
      tune = y5 + (y6 - y5) * (v - vc5) / (vc6 - vc5);
    else if (v < vc7)
      tune = y6 + (y7 - y6) * (v - vc6) / (vc7 - vc6);
    else if (v < vc8)
      tune = y7 + (y8 - y7) * (v - vc7) / (vc8 - vc7);
    else if (v < vc9)
      tune = y8 + (y9 - y8) * (v - vc8) / (vc9 - vc8);
    else
      tune = y9 + (y10 - y9) * (v - vc9) / (vc10 - vc9);
  end
endfunction

analog begin
  // BAND CODE
  vmid = V(vdd, vss) / 2;
  band = (V(b0, vss) > vmid) + 2 * (V(b1, vss) > vmid) + 4 * (V(b2, vss) > vmid)
         + 8 * (V(b3, vss) > vmid);

  // FREQUENCY
  vtune = V(vctrl, vss);
  case (band)
       0: freq = tune(vtune, f0_0, f0_1, f0_2, f0_3, f0_4, f0_5, f0_6, f0_7, f0_8, f0_9, f0_10);
       1: freq = tune(vtune, f1_0, f1_1, f1_2, f1_3, f1_4, f1_5, f1_6, f1_7, f1_8, f1_9, f1_10);
       2: freq = tune(vtune, f2_0, f2_1, f2_2, f2_3, f2_4, f2_5, f2_6, f2_7, f2_8, f2_9, f2_10);
       3: freq = tune(vtune, f3_0, f3_1, f3_2, f3_3, f3_4, f3_5, f3_6, f3_7, f3_8, f3_9, f3_10);
       4: freq = tune(vtune, f4_0, f4_1, f4_2, f4_3, f4_4, f4_5, f4_6, f4_7, f4_8, f4_9, f4_10);
       5: freq = tune(vtune, f5_0, f5_1, f5_2, f5_3, f5_4, f5_5, f5_6, f5_7, f5_8, f5_9, f5_10);
       6: freq = tune(vtune, f6_0, f6_1, f6_2, f6_3, f6_4, f6_5, f6_6, f6_7, f6_8, f6_9, f6_10);
       7: freq = tune(vtune, f7_0, f7_1, f7_2, f7_3, f7_4, f7_5, f7_6, f7_7, f7_8, f7_9, f7_10);
       8: freq = tune(vtune, f8_0, f8_1, f8_2, f8_3, f8_4, f8_5, f8_6, f8_7, f8_8, f8_9, f8_10);
       9: freq = tune(vtune, f9_0, f9_1, f9_2, f9_3, f9_4, f9_5, f9_6, f9_7, f9_8, f9_9, f9_10);
      10: freq = tune(vtune, f10_0, f10_1, f10_2, f10_3, f10_4, f10_5, f10_6, f10_7, f10_8, f10_9, f10_10);
      11: freq = tune(vtune, f11_0, f11_1, f11_2, f11_3, f11_4, f11_5, f11_6, f11_7, f11_8, f11_9, f11_10);
      12: freq = tune(vtune, f12_0, f12_1, f12_2, f12_3, f12_4, f12_5, f12_6, f12_7, f12_8, f12_9, f12_10);
      13: freq = tune(vtune, f13_0, f13_1, f13_2, f13_3, f13_4, f13_5, f13_6, f13_7, f13_8, f13_9, f13_10);
      14: freq = tune(vtune, f14_0, f14_1, f14_2, f14_3, f14_4, f14_5, f14_6, f14_7, f14_8, f14_9, f14_10);
      15: freq = tune(vtune, f15_0, f15_1, f15_2, f15_3, f15_4, f15_5, f15_6, f15_7, f15_8, f15_9, f15_10);
  endcase

  // VARACTOR LOAD
  I(vctrl, vss) <+ c_vctrl * ddt(V(vctrl, vss));

  // PHASE INTEGRATOR
  // The operating point pins the phase to phase0, since a current into a bare
  // capacitor has no DC solution. analysis("static") is false in the transient's
  // own operating point under ngspice, so the test is on $abstime instead.
  pinned = $abstime > 0 ? 0.0 : 1.0;
  I(phase) <+ ddt(V(phase));
  I(phase) <+ pinned * (V(phase) - phase0) - (1 - pinned) * 2 * `M_PI * freq;

  // OUTPUTS
  // With phases_on = 0 the four phases sit at vss, so a long run steps at the pace of div.
  // div lags the I phase by div_delay, taken as phase at the present frequency.
  half = V(vdd, vss) / 2;
  on = phases_on;
  V(ip, vss) <+ on * half * (1 + tanh(sharp * sin(V(phase))));
  V(qp, vss) <+ on * half * (1 + tanh(sharp * sin(V(phase) - `M_PI / 2)));
  V(in, vss) <+ on * half * (1 + tanh(sharp * sin(V(phase) - `M_PI)));
  V(qn, vss) <+ on * half * (1 + tanh(sharp * sin(V(phase) - 3 * `M_PI / 2)));
  V(div, vss) <+ half * (1 + tanh(sharp_div * sin((V(phase) - 2 * `M_PI * freq * div_delay) / 32)));
end

endmodule
