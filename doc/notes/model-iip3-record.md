# Two-tone IIP3 record on the model

`make model-iip3` runs the fitted model of each corner between two tones and the mixer fixture, as the model bench presents it. The tones are 2449.5 and 2450.5 MHz, each behind 50 ohm, at -50 to -35 dBm a tone in 3 dB steps. Each run is a 4 us transient with a 4 ps maximum step, linearized by ngspice on the same step, and the DFT takes the powers delivered into the mixer (voltage and current at mix) over 2 to 4 us. That window holds two periods of the 1 MHz spacing, so every tone and product falls on a bin. The IIP3 is the mean of Pin + (Pfund - PIM3) / 2 over the powers, and the slopes of both products are fitted; a slope outside 1 +/- 0.1 or 3 +/- 0.3 fails the record.

At tt a run of 7 us at -35 dBm a tone gave the same products (within 0.003 dB) in every window ending at 3 to 7 us, and 0.6 dB less IM3 in the window from 0 to 2 us, which holds the settling of the gate bias and of Co into the mixer's IF resistors.

## What failed first

The first record took the products as they came and checked a one-tone floor only, whose products sat near -175 dBm at tt. Its slopes passed (IM3 3.14 at tt, 2.70 at ff_cold), but at tt the intercept of each power ran from -11.1 to -12.4 dBm, at ff_cold the products at -47 and -44 dBm a tone were both -106.3 dBm, and the product's phase against the tones' own product fell from 178 to 65 degrees at the lowest power.

## Cause

With stage 2 made linear (vlim = 1 kV) the mixer fixture alone gave products of -111.8, -93.2 and -80.3 dBm at -50, -41 and -35 dBm a tone (tt), within 10 degrees of the tones' own product and growing about 2 dB/dB. They did not move with the step (2 to 8 ps), with reltol (1e-6 to 1e-8) or with 6 us of settling, so they belong to the fixture and not to the solver. The model's products lie at 180 degrees, so at the lowest powers the two are of a size and partly cancel. Products that grow 2 dB/dB do not come from a smooth third-order term; the switch that is on sits at zero drain-source voltage.

## Fix

Every power is run again with stage 2 made linear, and the phasors of that background at the two product frequencies are subtracted from the record's before the powers are formed. At tt the intercept of each power then lies within 0.1 dB (-10.94, -10.91 and -10.83 dBm at -50, -41 and -35 dBm a tone) and the products sit at 180.0 degrees. The record prints the background it took out and still checks the one-tone floor, now run with stage 2 linear.

## Results

| corner | IIP3 (dBm) | slope of the fundamental | slope of IM3 | mixer's own products taken out (dBm, -50 to -35 dBm a tone) |
|---|---|---|---|---|
| tt | -10.91 | 0.990 | 2.974 | -111.2 to -80.3 |
| ss_hot | -11.87 | 0.989 | 2.972 | -124.2 to -88.2 |
| ss_cold | -11.68 | 0.984 | 2.960 | -116.1 to -78.8 |
| ff_cold | -11.20 | 0.991 | 2.977 | -107.8 to -77.6 |

The figures come from the model fitted on the extracted core (`make records` on the model bench's run folders of 6f440e4). At every corner the products lie within 0.3 degrees of 180 and the one-tone floor lies 45 dB or more under the lowest IM3. The IIP3 lies 8.4 to 8.8 dB above the model's input P1dB.
