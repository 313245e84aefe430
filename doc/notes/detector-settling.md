# Detector settling and the length of the testmode bench

The testmode bench simulates 1.42 us of the whole macro at 2.45 GHz, because its readings wait for five time constants of the detector after the source step (138 ns at tt on the extracted core). On the extracted core one run takes about 25 minutes of one core (the calibration run at tt), and the sign-off makes fourteen of them (four corners and ten mismatch samples at tt), which holds CI well above its 30-minute aim.

## Attempt: a faster amplifier

Both gain-41 amplifiers were given half the Miller capacitance (0.1 pF), three times the output current and a 3.9 kohm resistor between the amplifier and its pin, so that the tester's 10 pF sat outside the loop. On the schematic at tt (`signoff sim signoff/lna.toml testmode --corner tt --schematic`) the time constant moved only from about 138 to 132 ns and the overshoot rose to 16 %. Without the resistor (the pin inside the loop) it was 94 ns with 25.2 % overshoot, over the 25 % row.

## Cause

A run of the testmode deck on the schematic at tt with the original detector, probing the bias nodes (0.9 us, outside CI), shows where the slow part lies. The pad and mix followers settle within 20 ns of the step. det_ref, the idle follower's output, is a pin: the follower drives the tester's 10 pF through about 15 kohm (1/gm at 2.5 uA), a time constant near 145 ns, and it moves by 37 uV with the source on, following vfb (21 uV at once) and va (33 uV). The amplifiers refer to a buffered copy of det_ref, so they multiply that 37 uV by 40 into a 1.5 mV tail on det and det_in; mix_f also drifts by 23 uV over 700 ns. A faster amplifier only copies these tails sooner, and reading earlier would raise the ratio drift between the two windows, already 0.043 dB of the 0.05 dB allowed at ss_hot.

## Attempt: a looser simulator tolerance

The bench runs at reltol = 1e-4 because the followers move by about a tenth of a millivolt. The same schematic run at tt with reltol = 1e-3, side by side with one at 1e-4 (both from the committed decks, outside CI), took 253 s against 345 s, with the same time constant, changes and drift, but a ratio 0.042 dB lower and a pad-to-mix gain 0.01 dB lower. A 27 % shorter run does not bring CI near its aim and moves the calibration by 0.04 dB, so the tolerance stays at 1e-4.

## Attempt: the order of the runs

In a whole sign-off the benches ran in the order of the rows that use them, so the whole-macro runs and the flow came after the last testmode runs. Listing the benches longest first in `signoff/lna.toml` did not change that order (seen in the next whole run). What was kept: the drawn cells' configurations run beside the macro's, and the calibration check reads the sign-off's own tt testmode run instead of simulating it again.

## State

The amplifier change was not kept; the detector is as before, with the comments on its currents corrected to the operating point (14 uA tails, 63 uA output sources at tt). Shortening the bench needs det_ref's pin driven by a buffer rather than by the idle follower, and the bias drift with the source on found and removed; neither is done. CI time stays over its aim and is written down with the CI run that measured it.
