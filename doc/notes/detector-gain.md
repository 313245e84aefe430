# Detector changes under a 0.1 mV meter

The followers alone gave changes of 0.06 to 0.35 mV at -30 dBm, which a tester's 0.1 mV meter reads with up to 2.2 dB of error. Each follower is now followed by DC gain, and four faults were met on the way to it (standalone detector decks at tt with ideal sources, not kept, then the testmode bench).

## Faults and fixes

- **Sinks far from weak inversion.** Lengthening the sinks to L = 2.4 um for matching, at the same W/L, raised their current from 2.4 to 13 uA, because the short-channel device had the higher threshold. The sinks are now W = 4.2, L = 8 um at 2.5 uA.
- **The amplifier's stages at different current densities.** With its output device at L = 1 um and its mirror load at L = 2 um, the first stage rested at 0.9 V and the output stage was driven into triode, so the loop never closed. The output device now has the mirror's L and eight times its W.
- **RF pumping the bias.** With the source on, the follower gates rose by about 0.3 mV, and through the 70 kohm divider vfb and the idle follower rose with them. The divider now has a 4 kohm source.
- **The gain networks loading det_ref.** Each network returned its current to the idle follower, whose 12 kohm output moved det_ref by 0.14 mV with the other readings. The networks now return to a unity-gain copy of det_ref.
- **Follower size.** A 20 um2 follower for matching divided the 28 fF pad coupling so far that the pad change fell to 0.08 mV. The followers are W = 4, L = 0.5 um again.
- **Amplifier bias from va.** With the source on, M1's gate rectifies and moves va by a few millivolts, which moved the amplifiers' offsets through the bias and left a slow tail on both readings. The amplifiers are biased from vbn.

## Result and what is left

With a gain of 41 set by unit resistors the changes at tt are above 3 mV on the extracted core (testmode bench). Over 12 mismatch draws of the standalone detector at tt the outputs sat from -0.36 to +0.35 V about det_ref, near 0.68 V, so three sigma of follower offset reaches the lower rail at 1.62 V; the test_gain_mismatch row shows whether the ten fixed samples stay in range. A smaller offset needs larger followers, which divide the pad coupling further, so the ratio of signal to offset cannot be raised this way.
