# Gate load far from wT*Ls

The first match was sized for a load of R = wT*Ls = 130 ohm in series with Cgs. The ac bench at tt (`signoff sim signoff/lna.toml ac --corner tt`, schematic) gave S11 of -5.5 to -8 dB across the band.

## Cause

An ngspice AC run of the gate impedance at tt (the deck that `sizing/match.py` now writes) showed about 40 - j60 ohm at 2.45 GHz, not 130 ohm. Cgb in weak inversion (about 220 fF) and the Miller part of Cgd hang on the gate beside the Cgs branch, so the real part that the degeneration makes is shunted down. The textbook load does not describe this device.

## Fix

`sizing/match.py` now runs ngspice on `lna_cascode` with its degeneration at the trimmed centre and at 0.8 and 1.2 of the replica current, and takes the gate impedance from it. The synthesis uses its series R and C at f0, and the bounded refinement uses the whole curve for all three loads. The match is regenerated whenever the cascode changes (`make match`).
