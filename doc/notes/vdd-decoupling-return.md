# vdd decoupling returned on vss

The first stage's 10 pF vdd decoupling, damped by 8 ohm, returned on vss_rf. At ss_hot about 0.3 dB of NF came from the damping resistor, whose noise current flowed through the vss_rf bond wire that the match also returns through. The plan moved the decoupling's return to vss. Done alone, that cost the match far more than the noise it saved. Split in two, it met every row but made the gain depend on the vss bond wire, so the decoupling stays on vss_rf.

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

## Attempt 4 and why it was not kept

lna_cascode kept its six 28.95 um plates, undamped from vdd to vss_rf, with the 8 ohm resistor taken out of the cell, and the damped 10 pF (six plates and 8 ohm of res_generic_po) returned on vss in the bias block. The cascode cell passed `signoff run signoff/lna_cascode.toml`. On the extracted core:

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S11 (dB) | -15.1 | -16.6 | -13.6 | -12.4 |
| gain (dB) | 18.3 | 18.4 | 19.1 | 18.6 |
| gain at the band edges (dB) | 15.3 | 15.6 | 15.6 | 15.1 |
| mu | 1.25 | 1.16 | 1.20 | 1.36 |
| NF (dB), against 3.10, 4.01, 2.78, 2.43 | 2.87 | 3.70 | 2.54 | 2.26 |

Every row held, and with all three bond wires swept together the RF rows held up to 0.9 nH, against 0.6 nH before. Two things stopped us:

- Stage 2's return current bounces vss, and the damped decoupling now carried that bounce onto vdd, which reaches out1 through R_L and vss_rf through the undamped plates. With the vss bond wire alone cut to 0.01 nH the tt gain fell from 18.3 to 16.0 dB; the same cut moves today's macro from 17.8 to 17.2 dB. A damping resistor of 20 or 40 ohm in place of 8 ohm left 1.7 and 1.4 dB of that dependence and lowered mu. A gain that moves 2.3 dB with one bond wire's inductance is a board-level risk we do not want for 0.3 dB of NF.
- The block-built model does not carry stage 2's current into a vss node of its own, so it could not follow: `model_agreement` read 1.05 dB at tt (0.80 at ss_hot), and 1.22 dB once the damped branch and the vss bond wire were added to the model.

## Where it stands

The damped decoupling returns on vss_rf as before. NF at ss_hot stays at 4.01 dB, which meets the 5.0 dB row and the 4.5 dB margin but not the 4.0 dB stretch row at that corner. Moving the return needs either a second vss_rf bond wire or a stage 2 whose return current does not bounce the ground that the supply decoupling uses, and the model must then carry that ground. The item stays open in the pending list.
