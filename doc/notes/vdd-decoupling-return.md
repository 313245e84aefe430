# vdd decoupling returned on vss

The first stage's 10 pF vdd decoupling, damped by 8 ohm, returned on vss_rf. At ss_hot about 0.3 dB of NF came from the damping resistor, whose noise current flowed through the vss_rf bond wire that the match also returns through. The plan moved the decoupling's return to vss. Done alone, that cost the match far more than the noise it saved, so the decoupling is now split in two.

## What we saw

The six Cdd plates were first given a bottom-plate sheet of their own on a new `vss` pin of lna_cascode, with the Ccas plates left on vss_rf. The cell passed DRC and LVS. On the extracted core (`signoff sim signoff/lna.toml ac --corner tt,ss_hot,ss_cold,ff_cold --samples 0`):

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S11, damped Cdd on vss_rf (dB) | -19.2 | -17.3 | -15.4 | -17.1 |
| S11, damped Cdd on vss (dB) | -6.2 | -3.8 | -4.2 | -8.8 |
| gain, damped Cdd on vss (dB) | 20.1 | 21.3 | 21.5 | 18.5 |

NF at ss_hot did fall from 4.01 to 3.72 dB, as the review predicted. The band's upper half collapsed: at ss_hot the gain fell to 14.2 dB at 2.68 GHz and S11 rose to -4.3 dB there.

## Cause

With Cdd on vss_rf, vss_rf reaches the stiff supply network through Cdd and the vdd bond wire as well as through its own bond wire. Without that path the resonators' shunt currents, the pad capacitances and M1's bulk junctions all return through 0.5 nH alone. We probed the ac bench at ss_hot with the gate and ground nodes written out. The swing of vss_rf relative to g1 at 2.45 GHz rose from 0.06 to 0.35, and at 2.7 GHz from 0.14 to 0.59. With the vss_rf bond wire cut to 0.25 nH in the fixture, S11 came back to -15.8 dB at ss_hot. A two-port version of sizing/match.py's network, with the gate and vss_rf admittances of the cascode taken from ngspice, gave -4.1 dB at best for any match within the script's trim range, so the match cannot be re-sized around the loss of that path. That version was used for this study and not kept.

## Attempts

1. Damped Cdd on vss, as drawn. S11 -6.2, -3.8, -4.2 and -8.8 dB, extracted.
2. Damped Cdd on vss with 20 ohm or 50 ohm of damping, or with no Cdd at all (schematic, ss_hot): S11 -11.4, -11.6 and -12.1 dB against -16.8 dB with Cdd on vss_rf. A 2 pF with 50 ohm tie between vss and vss_rf gave -5.8 dB, and 10 pF with 2 ohm gave -12.6 dB.
3. Damped Cdd on vss with the match sized for 0.8 nH and 1.1 nH of vss_rf inductance in place of 0.5 nH: -4.5 dB at ss_hot and -6.3 dB at tt, extracted.
4. Damped Cdd on vss and a second, undamped 10 pF from vdd to vss_rf. This keeps vss_rf's path to the supply without a resistor in it, and the damping still acts on the supply's resonance through vdd. 2 pF undamped took mu to 0.05 and 5 pF to 0.52 at ff_cold, and 10 pF held it.

## Fix

lna_cascode keeps its six 28.95 um plates, now undamped from vdd to vss_rf, and the 8 ohm resistor is gone from the cell. The damped 10 pF (six plates and 8 ohm of res_generic_po) returns on vss in the bias block, which stays schematic until it is drawn. The cascode cell passes `signoff run signoff/lna_cascode.toml`. On the extracted core:

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S11 (dB) | -15.1 | -16.6 | -13.6 | -12.4 |
| gain (dB) | 18.3 | 18.4 | 19.1 | 18.6 |
| gain at the band edges (dB) | 15.3 | 15.6 | 15.6 | 15.1 |
| mu | 1.25 | 1.16 | 1.20 | 1.36 |
| NF (dB), was 3.10, 4.01, 2.78, 2.43 | 2.87 | 3.70 | 2.54 | 2.26 |

The cost is margin in S11 (ff_cold from -17.1 to -12.4 dB) and in mu (ss_hot from 1.29 to 1.16, its minimum at 10 GHz, with no dip near the band), and the typical gain rises above the 18 dB target to 18.3 dB.
