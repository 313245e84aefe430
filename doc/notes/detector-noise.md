# Detector noise under the tester's procedure

A DC reading of det - det_ref carries the detector's own low-frequency noise, which the noiseless transient of the testmode bench never shows. We now run `.noise` on both differences in the testmode bench itself (source off, test_en high, 0.01 Hz to 100 MHz) and weigh each spectrum with the tester's procedure in `rf/meter.py`. The post prints the sigma of each averaged change, the sigma of the read gain, and the gain error plus 3 sigma (`read_error_db`, row `test_read`).

## Weighting

A pair is four readings of one meter: det off, det_in off, det on, det_in on, each an average over the aperture T after a switching time. A channel's off and on readings are two slots apart, and the pairs repeat every four slots. The weight of the one-sided spectrum is

    |H(f)|^2 = sinc^2(f T) * 4 sin^2(pi f gap) * [sin(pi N f P) / (N sin(pi f P))]^2

with the gap between a channel's readings, the pair period P and N pairs. It is integrated on a grid fine enough for the comb's teeth up to 50/T, and with its average 1/(N (pi f T)^2) above. The tests check a white spectrum against S/(N T) and a 1/f spectrum against its closed form in the time domain, both to 0.1 %. The two changes are taken as independent when they are combined into the gain's sigma. Their common part, det_ref, enters both with the same sign, which would only narrow the ratio's spread.

## Where the flicker came from

`.noise` of the extracted core at tt with the first detector (test_en high, source off) gave 786 uV/sqrt(Hz) at 1 Hz, 114 at 100 Hz and 43 at 1 kHz on either difference. At 100 Hz to 10 kHz the contributions were:

- the mix and idle followers (W 4, L 0.5, nfet), 25 % each
- the mirror loads of the two amplifiers in the difference (W 8, L 2, nfet), 12 % each device
- the input pairs and the sinks, under 1 % each

The amplifiers' gain of 41 multiplies follower and amplifier noise alike, so the gain itself does not change the ratio of change to noise.

## Changes

- The loads of the three gain-41 amplifiers are L 4 in place of L 2 at the same width. At the same current that halves their gm and doubles their area, a quarter of their flicker at the input.
- The mix and idle followers are four pad followers in one device (W 16, nf 4, L 0.5) at four times the current (10 uA, with four sinks). The current density and so the Vgs stay those of the pad follower, and the flicker falls to a quarter. The mix divider's bottom plate shrank from 11.7 to 11.0 um to take up the larger gate.
- The pad follower stays W 4, L 0.5. A larger one divides the 28 fF pad coupling (0.67 of the pad voltage reaches its gate).
- The procedure chops fast: 1 ms apertures and 130 pairs in 0.78 s. With one pair of 20 ms readings at every 80 ms the first detector gave 525 uV of sigma on each change.

A first try sized the mix and idle followers at W 8, L 1, the pad follower's W/L at four times its area. Their Vgs then differed from the pad follower's by 22 mV, and det_in sat at 74 mV, 41 times that below det_ref. The followers must share their L and their current density.

## Result

Extracted core at tt, `signoff sim signoff/lna.toml testmode --corner tt`:

| figure | first detector | now |
|---|---|---|
| det - det_ref at 1 Hz, 100 Hz, 1 kHz (uV/sqrt(Hz)) | 786, 114, 43 | 423, 61, 23 |
| det_in - det_ref at 1 Hz, 100 Hz, 1 kHz (uV/sqrt(Hz)) | 786, 114, 43 | 544, 79, 30 |
| sigma of each change, 130 pairs of 1 ms (uV) | 218, 218 | 117, 151 |
| changes at -30 dBm, det and det_in (mV) | 6.1, 4.9 | 5.4, 4.9 |
| sigma of the larger share (sigma over change) | 0.044 | 0.031 |
| sigma of the read gain (dB) | | 0.163 |
| gain error plus 3 sigma (dB) | | 0.51 |

With the changes, at 100 Hz the followers give 43 % of the noise on det - det_ref and the loads 52 %. On det_in - det_ref the pad follower is now the largest part.

Over the 10 mismatch samples at tt (`signoff sim signoff/lna.toml testmode --corner tt --samples 10`) the gain error plus 3 sigma runs from 0.49 to 0.64 dB.

The first detector's column comes from the same `.noise` run on the committed deck of the time, outside CI. At the other corners (`--corner ss_hot,ss_cold,ff_cold`) the sigma of each change is 112 to 117 uV on det and 145 to 152 uV on det_in, and the gain error plus 3 sigma is 1.23 dB at ss_hot (0.67 dB of it systematic), 0.85 dB at ss_cold and 0.60 dB at ff_cold.

The testmode run at tt took 461 s with another run beside it, against 404 s before the change, also with a run beside it. The transient has the same number of points (29600 against 29599), and the operating points and the two noise runs on SPARSE take about 8 s, so the difference is the machine's load.
