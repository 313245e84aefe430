# Detector readings of tens of microvolts

The first detector gave changes of 0.03 to 0.07 mV at -30 dBm in the testmode bench at tt (`signoff sim signoff/lna.toml testmode --corner tt`, schematic), with the pad and mix readings far apart.

## Cause

The followers ran near 2 uA/um at L = 0.5 um, in moderate inversion, where the rectified shift is a^2 / (4 Vov) rather than a^2 gm / (4 ID). The divider ahead of the mix follower was sized with the follower's full gate capacitance, which the follower bootstraps away.

## Fix

Each follower is now W = 10 um, L = 0.5 um at about 2.4 uA, in weak inversion. The pad coupling is 28 fF and the divider bottom plate was resized from the simulated gate swings. The readings are still a fraction of a millivolt, so the testmode bench rounds them to the tester's meter resolution before it computes the gain.

A later run at ff_cold showed the pad follower's change at 0.013 mV. Stage 2's signal current through the vss bond wire bounced vss by 6.9 mV at 2.45 GHz, as much as the pad swing, and the pad follower's hold capacitor followed it. The detector now returns on vss_rf, which bounces by 1.2 mV, and the ff_cold error fell from 4.7 to 1.3 dB (testmode bench, schematic).
