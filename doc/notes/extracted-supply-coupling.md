# Stability dip on the extracted core

With the core drawn and extracted, the ac bench at ff_cold (`signoff sim signoff/lna.toml ac --corner ff_cold`) gave mu of 1.03 near 3.0 GHz with 2 um fingers 0.91 after the RF devices were redrawn with 4 um fingers, and 0.85 after the match was sized again against that cascode, against 1.46 on the schematic. S12 rises to -16 dB there while S21 is still 8.5 dB.

## Cause

The dip moves with every change of the drawn cascode and stage 2, and it does not come from one cell: with only stage 2 back on its schematic mu was 1.12, with only the cascode back 0.94. Stage 2's RF current returns through the vdd and vss bond wires, which its extracted d3-to-vdd capacitance (about 100 fF) couples into, and the cascode's 10 pF of damped decoupling returns to vss_rf, not to vss.

## Fix, not yet drawn

In a bench trial an ideal 6 pF with 5 ohm in series between vdd and vss at the macro raised mu at ff_cold to 1.47, but S11 moved from -12.3 to -8.3 dB, because out1's supply return changed under the match. The fix is a damped vdd-vss decoupling inside stage 2 with the match resized against the new return, and it is not done; the stability row stands in `signoff/pending` with this reason.
