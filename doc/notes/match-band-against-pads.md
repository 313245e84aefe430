# Match band not reachable with a narrow input device

The first M1 was 96 fingers of 2 um (W = 192 um) at 4 mA, chosen for fT near 45 GHz. `python3 sizing/match.py` could not size a second-order band of 31 % with it. Every choice of coil and load gave a negative resonator capacitor at res2.

## Cause

Resonator 2 must hold the 150 fF of pad capacitance, the parallel part of the gate load and the coupling capacitor, while its external Q stays near g2 g3 / b (about 2.5). The series gate load R + 1/(j w C) seen in parallel is at least 2/(w C) in resistance, so the resonator capacitance it allows is at most about Q_ext C / 2. With Cgs near 150 fF that is far below the pads alone.

## Fix

M1 is now 480 fingers of 2 um (W = 960 um) at the same current. Its gate presents about 1 pF with the Miller part of Cgd, and the match sizes with positive resonators over 2.10 to 2.85 GHz. The cost is fT near 15 GHz, and the noise budget was rechecked with the noise bench.
