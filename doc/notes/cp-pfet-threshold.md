# Regular PMOS too weak for the pump

- Seen: in the first scratch pump (schematic, tt), the up switches of pfet_01v8 W = 6 um, L = 0.15 um dropped 0.47 V at 250 uA. The up current fell 6 % from out = 0.55 V to 1.15 V and sat 14 % under down at 1.15 V.
- Cause: in this kit's tt models pfet_01v8 passes only 0.1 to 1 uA per square at 1 V of gate drive once L is 0.35 um or more, and it needs about 1.5 V of gate drive for 10 uA at W = L = 1 um.
- Fix: every PMOS mirror in bias and cp is pfet_01v8_lvt. The steering switches stay pfet_01v8 at L = 0.15 um, widened to 16 um.
