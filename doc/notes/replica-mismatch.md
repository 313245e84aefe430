# Trim loop amplifying the replica's own mismatch

In 10 mismatch samples of a by-hand trim-loop deck at tt (schematic; the deck is not kept) the code ran from 11 to 22, and the trimmed core current spread more than the untrimmed one.

## Cause

M_A was a single 2 um finger. The kit's mismatch model gives it about 12.9 mV of Vgs sigma, against 3.6 mV for one LSB at the comparator input. The comparator itself contributes 0.22 mV, from 40 mismatch samples of a by-hand comparator deck at tt (schematic; not kept).

## Fix

M_A is now four fingers of M1's own geometry and every M_B copy matches it, which brings the sigma near 6.5 mV. A larger replica would need more DAC current than the budget allows, so the rest stays as a spread of the trimmed current, reported by the core_current rows.
