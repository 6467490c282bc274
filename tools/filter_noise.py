import numpy as np

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
R, C1 = 20e3, 40e-12
N, F_OUT = 32, 3.2e9

# LOOP POINTS
# Pump charge slope near zero, C2 with the varactors' load, and Kvco, from the noise budget and
# the model bench's lock points (runs/noise.tt.txt, doc/notes/model-fit.md)
POINTS = [(220e-6, 0.9e-12, 78.7e6), (220e-6, 1.6e-12, 78.7e6), (150e-6, 1.6e-12, 78.7e6), (220e-6, 1.84e-12, 100e6)]


def jitter_ps(pump, c2, kvco, low=1e4, high=40e6):
    """Output jitter from the filter resistor's thermal noise, integrated from low to high."""
    f = np.logspace(np.log10(low), np.log10(high), 4000)
    s = 2j * np.pi * f
    gain_vco = 2 * np.pi * kvco
    gain_pump = pump / (2 * np.pi)
    impedance = 1 / (1 / (R + 1 / (s * C1)) + s * c2)
    at_vctrl = (1 / (s * c2)) / (R + 1 / (s * C1) + 1 / (s * c2))
    phase = (gain_vco / s) * at_vctrl / (1 + gain_vco * gain_pump * impedance / (s * N))
    density = 4 * BOLTZMANN * TEMPERATURE * R * np.abs(phase) ** 2
    return np.sqrt(np.trapezoid(density, f)) / (2 * np.pi * F_OUT) * 1e12


if __name__ == "__main__":
    for pump, c2, kvco in POINTS:
        print(f"pump {pump * 1e6:.0f} uA, C2 {c2 * 1e12:.2f} pF, Kvco {kvco / 1e6:.1f} MHz/V: "
              f"filter_resistor_jitter_ps = {jitter_ps(pump, c2, kvco):.4f}")
