# vdd decoupling returned on vss

The first stage's 10 pF vdd decoupling, damped by 8 ohm, returns on vss_rf. At ss_hot about 0.3 dB of NF comes from the damping resistor, whose noise current flows through the vss_rf bond wire that the match also returns through. The plan moves the decoupling's return to vss. We tried that in the drawn cascode, and it cost the match far more than the noise it saves.

## What we saw

The six Cdd plates were given a bottom-plate sheet of their own on a new `vss` pin of lna_cascode, with the Ccas plates left on vss_rf. The cell passed DRC and LVS. On the extracted core (`signoff sim signoff/lna.toml ac --corner tt,ss_hot,ss_cold,ff_cold --samples 0`):

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S11, decoupling on vss_rf (dB) | -19.2 | -17.3 | -15.4 | -17.1 |
| S11, decoupling on vss (dB) | -6.2 | -3.8 | -4.2 | -8.8 |
| gain, decoupling on vss (dB) | 20.1 | 21.3 | 21.5 | 18.5 |

NF at ss_hot did fall from 4.01 to 3.72 dB (`signoff sim signoff/lna.toml noise --corner ss_hot`), as the review predicted. The band's upper half collapsed: at ss_hot the gain fell to 14.2 dB at 2.68 GHz and S11 rose to -4.3 dB there.

## Cause

With Cdd on vss_rf, vss_rf reaches the stiff supply network through Cdd and the vdd bond wire as well as through its own bond wire. Without that path the resonators' shunt currents, the pad capacitances and M1's bulk junctions all return through 0.5 nH alone. We probed the ac bench at ss_hot with the gate and ground nodes written out. The swing of vss_rf relative to g1 at 2.45 GHz rose from 0.06 to 0.35, and at 2.7 GHz from 0.14 to 0.59. With the vss_rf bond wire cut to 0.25 nH in the fixture, S11 came back to -15.8 dB at ss_hot. The match relies on that ground impedance, and sizing/match.py's network model does not carry the currents that M1 and the pads return on vss_rf.

## Attempts

1. Cdd on vss, as drawn. S11 -6.2, -3.8, -4.2 and -8.8 dB at tt, ss_hot, ss_cold and ff_cold, extracted.
2. Cdd on vss with 20 ohm or 50 ohm of damping, or with no Cdd at all (schematic, ss_hot): S11 -11.4, -11.6 and -12.1 dB against -16.8 dB with Cdd on vss_rf. A second 10 pF with 8 ohm back on vss_rf gave -13.1 dB extracted, 2 pF undamped on vss_rf took mu to 0.05, and a 2 pF with 50 ohm tie between vss and vss_rf gave -5.8 dB.
3. Cdd on vss with the match sized by sizing/match.py for 0.8 nH and 1.1 nH of vss_rf inductance in place of 0.5 nH (predicted -18.3 and -17.4 dB): -4.5 dB at ss_hot and -6.3 dB at tt, extracted.

## Where it stands

The decoupling stays on vss_rf, so the NF at ss_hot stays at 4.01 dB, which meets the 5.0 dB row and the 4.5 dB margin but not the 4.0 dB stretch row at that corner. A vss_rf return with half the inductance (a second bond wire on vss_rf) would let Cdd move to vss. So would a match sized on the gate and ground currents as the macro has them, rather than on a one-port gate load. Both change more than the cascode, so the item stays open in the pending list.
