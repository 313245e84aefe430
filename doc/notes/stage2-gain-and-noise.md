# Gain cut at stage 2, and the noise margin when hot

The first cut gave 22.2 dB at tt, 7 dB of it in stage 2, and compressed at mix. Cutting the gain by a shunt at d3 (an AC-coupled 72 ohm res_generic_po) brought the total to 17.8 dB at tt, but with stage 2's 25 ohm of degeneration the NF at ss_hot stayed at 4.55 dB and the held case (trimmed at -40 C, run at 105 C) at 4.51 dB (noise and held benches, schematic).

## Cause

At ss_hot the output noise was M1 29 %, M2 19 %, M4 10 %, R_L 9 %, M3 7 % and Rs3 4 %. The shunt sets the gain without moving stage 2's input noise, but stage 2's noise was still about a fifth of the total, and the held case runs at three codes less current than a hot trim would give.

## Fix

- Rs3 went from 25 to 12 ohm. The shunt now holds the mix swing down, so stage 2 needs less degeneration; IP1dB stayed between -18.5 and -19.1 dBm (p1db bench, schematic).
- R_S went from 625 to 566 ohm, which sets gm of M_A, and so of M1, about 10 % higher. The DAC reference went from 18 to 21 units so that the typical part still trims near code 16 (17 at tt).
- M4 and the vbp diode are now pfet_01v8_lvt, which also lifts vbp at ss_cold from 0.2 to 0.65 V.

NF at ss_hot is now 4.22 dB on the schematic and 4.41 dB with the core extracted (noise bench); a larger M2 (110 fingers) gained only 0.02 dB and was not kept.
