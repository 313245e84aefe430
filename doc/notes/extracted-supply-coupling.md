# Stability dip on the extracted core

With the core drawn and extracted, the ac bench at ff_cold (`signoff sim signoff/lna.toml ac --corner ff_cold`) gave mu of 1.03 near 3.0 GHz with 2 um fingers, 0.91 after the RF devices were redrawn with 4 um fingers, and 0.85 after the match was sized again against that cascode, against 1.46 on the schematic. S12 rose to -16 dB there while S21 was still 8.5 dB.

## Cause

Stage 2's output current returns through the vss bond wire. In the forward ac run at ff_cold, vss moved by 0.55 V for 2.27 V at mix at 2.45 GHz, a quarter of the output swing. The bias nodes made on vss carry that bounce towards the first stage, which sits on vss_rf: vcas is decoupled to both grounds (1 pF to vss in the bias block, 2 pF to vss_rf at M2), and va and vbn follow vss. The loop closes through the three bond wires: with any one of the vdd, vss or vss_rf wires cut to 0.05 nH in the bench, mu rose to 1.27 to 1.49. Decoupling vcas harder to vss_rf made it worse (0.31); the stage-2 cell's extracted d3-to-vdd capacitance only moves the dip.

An ideal 6 pF with 5 ohm between vdd and vss raised mu to 1.26 but moved S11 to -10.6 dB and the gain by 2.4 dB, because it changes the first stage's supply return under the match.

## Fix

A damped tie between the two grounds inside stage 2: 1 pF (MIM) in series with 100 ohm (res_generic_po) from vss to vss_rf, drawn left of M4 in `layout/lna_stage2.py`; stage 2 gains a vss_rf pin. It has no DC path, so the two ground pins stay apart for a continuity test. In the bench trial with ideal parts, 50 to 100 ohm gave mu 1.50 with S11 within 1.5 dB of its value, 200 ohm 1.45, 400 ohm 1.15, and 10 pF with 5 ohm moved S11 to -12.3 dB.

Drawn and extracted (`signoff sim signoff/lna.toml ac`, all four corners): mu 1.36 / 1.29 / 1.33 / 1.50 at tt / ss_hot / ss_cold / ff_cold, each minimum now at the low end of the sweep (0.16 to 0.28 GHz), not near 3 GHz; S11 -18.9 / -17.7 / -15.1 / -16.9 dB; gain 17.8 / 17.9 / 18.7 / 17.4 dB. The match was not sized again.
