# Stability dip at 1.6 GHz

With the mu sweep at 10 MHz steps, the ac bench at ff_cold (`signoff sim signoff/lna.toml ac --corner ff_cold`, schematic) showed mu of 1.07 at 1.60 GHz, with S21 peaking and S22 dipping over about 30 MHz. A 50 MHz sweep had caught it only by chance, and a decoupling change of 2 pF moved it to 0.87.

## Cause

The 10 pF of vdd decoupling in the cascode returns to vss_rf. With the 0.5 nH bond wires on vdd and on vss_rf it forms a series resonance at 1/(2 pi sqrt(1 nH x 10 pF)), about 1.6 GHz, with almost no loss. At resonance vdd and vss_rf bounce by 0.1 V a volt of input, and the bounce reaches the output through R_L and M1's bulk.

## Fix

The decoupling bank now has 8 ohm of res_generic_po in series, near sqrt(L/C), which damps the loop. mu at ff_cold went to 1.38 in the same bench. The ac bench sweeps mu in 10 MHz steps, so a resonance of this width cannot fall between points.
