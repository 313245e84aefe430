# Room at the detector's pins over mismatch

Each pin is its follower's output plus 40 times its offset from the reference buffer's output, so the offsets of the followers, the amplifiers and the reference buffer move det, det_in and det_ref. The `detector_room` bench (trim, test_en high, source off) prints the least room of the three pins to either rail and to vdd alone, over 10 mismatch samples at ss_cold, where the pins sit near 0.49 V.

## Limits

At ss_cold the output sink (W 16, L 0.5) has a VDSAT of 160 mV and the output source (W 32, L 1, lvt) 350 mV, from the operating point of the mix path's amplifier. The least room to either rail must be 200 mV, the sink's VDSAT with room for the changes, and the room to vdd 400 mV.

## Failure

With the first noise redesign (`signoff sim signoff/lna.toml detector_room --samples 10`), sample 5 put all three pins at 95 to 137 mV. The reference buffer's output sat 8.6 mV above the idle follower's, and the gain of 40 moved every pin down by 0.34 V. Its input pair was W 16, L 2 (32 um2).

## Fix

- The buffer's input pair is W 32, L 4 (128 um2), half the offset.
- Its loads stay W 4, L 4. Loads of W 8, L 8 were tried too. Their gates put the mirror pole near 13 MHz, under the buffer's unity-gain frequency, and det and det_ref rang together by about 30 mV at 15 MHz as the amplifiers woke in the `testmode_step` run. At a third of the pair's gm the loads' offset counts little.
- The Miller capacitor is 1 pF (was 0.49 pF), for the larger pair.

Over the 10 samples at ss_cold the least room is now 259 mV (was 95 mV) and the least room to vdd 866 mV. At nominal ss_cold the pins have 493 mV to vss and 1099 mV to vdd.

The pad follower (2 um2) stays the largest single offset, multiplied by 41, because a larger one would divide the pad coupling. A smaller spread needs an offset that is not multiplied by the gain, such as a slow servo of the reference buffer that holds det_ref at a set level.
