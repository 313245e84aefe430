# First-stage current 39 % under the mirror ratio

With the cascode gate at 1.10 V, the trim bench at tt (`signoff sim signoff/lna.toml trim --corner tt`, schematic) showed M1 carrying 2.6 mA where 96 times the replica current gave 4.3 mA.

## Cause

M_A is diode-connected at Vds near 0.72 V, while M1 sat at 0.30 V under the cascode. At L = 0.15 um the DIBL difference is large in weak inversion.

## Fix

The triode device under the vcas reference was lengthened to L = 1 um, which raises vcas to about 1.29 V and M1's Vds to about 0.44 V in an operating point at tt (schematic). M_A went from five to four fingers (M1 = 120 x M_A), so the trimmed core current is near 3.7 mA at mid code. R_S was set again for the typical balance at code 16 (2.5 kohm). The remaining Vds difference is systematic and moves with the trim.
