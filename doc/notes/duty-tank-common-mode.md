# Duty at the oscillator's tank common mode

- Seen: with the tank waveform that the oscillator delivers, the converters' duty at code 32 is 39.6 to 46.8 % at tt, 17.6 to 43.0 % at slow and 37.8 to 44.0 % at fast, and the trim ends at code 63 in 93 of 96 phases, at 40.4 to 50.8 %. duty_trimmed is missed at every corner (schematic, the first records of runs/duty.{tt,slow,fast}.txt, since replaced by the runs below).
- Cause: cml_buf and cml2cmos were sized for a 1.1 V tank common mode and 0.8 V of differential peak (their benches), while the tank nodes average 0.70 to 0.74 V and swing 0.68 to 0.80 V each, with 0.09 to 0.34 V of second harmonic on both. At tt, in a scratch copy of the duty deck at code 32, the buffer's tail averages 0.18 V (0.31 V at a 1.1 V input), the tail device leaves saturation, and the output common mode rises from 0.93 to 1.01 V. The converter's input inverters trip at 0.84 V, so the phases come out low. Removing the second harmonic alone raises the duty by about 3 %.
- Check: in a scratch copy of the duty deck at tt, seed 1, with the oscillator's own swing and second harmonic but the tank mean moved to 0.95 V, the duty at code 32 was 48.8 to 50.2 % and the trim ended at 50.25 to 51.35 % (codes 39 to 44). With the mean at 1.10 V it was 50.6 to 52.0 % and 50.22 to 51.27 %. What is left then is the detector's offset (doc/notes/duty-detector-edge-offset.md).
- Fix: both stages now follow the mean of their own input instead of a fixed level.
  - cml_buf takes each tank node through 60 fF of MIM and biases the pair's gates from its own reference, ibias through 6.9 kohm above the diode and 14 kohm to each gate (cml_buf-design.md). Its tail keeps 0.24 V or more, and the output common mode moves by 11 to 21 mV for a tank mean of 0.6 to 1.0 V with 0 to 0.34 V of second harmonic (runs/cml_buf.{tt,slow,fast}.txt).
  - cml2cmos takes both buffer outputs through 30 fF of MIM, with the input inverters' gates at the trip point of a replica inverter (cml2cmos-threshold-reference.md).
- Run: the duty bench over the eight seeds, with the retuned oscillator's tank (mean 0.68 to 0.70 V), reads 47.5 to 52.2 % at code 32 at tt, 40.9 to 51.5 % at slow and 48.6 to 51.5 % at fast. After the trim every phase lies at 49.64 to 50.64 % at tt, 49.35 to 50.47 % at slow and 49.71 to 50.62 % at fast, with final codes of 20 to 53. duty_trimmed is met at every corner (runs/duty.{tt,slow,fast}.txt, schematic).
