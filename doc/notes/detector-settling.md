# Detector settling and the length of the testmode bench

The testmode bench simulated 1.42 us of the whole macro at 2.45 GHz, because its readings wait for five time constants of the detector after the source step (138 ns at tt on the extracted core). On the extracted core one run takes about 25 minutes of one core (the calibration run at tt), and the sign-off makes fourteen of them (four corners and ten mismatch samples at tt), which held CI well above its 30-minute aim. The first three attempts below did not mend it; the redesign after them did most of it.

## Attempt: a faster amplifier

Both gain-41 amplifiers were given half the Miller capacitance (0.1 pF), three times the output current and a 3.9 kohm resistor between the amplifier and its pin, so that the tester's 10 pF sat outside the loop. On the schematic at tt (`signoff sim signoff/lna.toml testmode --corner tt --schematic`) the time constant moved only from about 138 to 132 ns and the overshoot rose to 16 %. Without the resistor (the pin inside the loop) it was 94 ns with 25.2 % overshoot, over the 25 % row.

## Cause

A run of the testmode deck on the schematic at tt with the original detector, probing the bias nodes (0.9 us, outside CI), shows where the slow part lies. The pad and mix followers settle within 20 ns of the step. det_ref, the idle follower's output, is a pin: the follower drives the tester's 10 pF through about 15 kohm (1/gm at 2.5 uA), a time constant near 145 ns, and it moves by 37 uV with the source on, following vfb (21 uV at once) and va (33 uV). The amplifiers refer to a buffered copy of det_ref, so they multiply that 37 uV by 40 into a 1.5 mV tail on det and det_in; mix_f also drifts by 23 uV over 700 ns. A faster amplifier only copies these tails sooner, and reading earlier would raise the ratio drift between the two windows, already 0.043 dB of the 0.05 dB allowed at ss_hot.

## Attempt: a looser simulator tolerance

The bench runs at reltol = 1e-4 because the followers move by about a tenth of a millivolt. The same schematic run at tt with reltol = 1e-3, side by side with one at 1e-4 (both from the committed decks, outside CI), took 253 s against 345 s, with the same time constant, changes and drift, but a ratio 0.042 dB lower and a pad-to-mix gain 0.01 dB lower. A 27 % shorter run does not bring CI near its aim and moves the calibration by 0.04 dB, so the tolerance stays at 1e-4.

## Attempt: the order of the runs

In a whole sign-off the benches ran in the order of the rows that use them, so the whole-macro runs and the flow came after the last testmode runs. Listing the benches longest first in `signoff/lna.toml` did not change that order (seen in the next whole run). What was kept: the drawn cells' configurations run beside the macro's, and the calibration check reads the sign-off's own tt testmode run instead of simulating it again.

## Cause, found on the schematic

Three things set the length, each seen in the schematic testmode run at tt with the nodes probed (`signoff sim signoff/lna.toml testmode --corner tt --schematic`, windows widened, outside CI):

- det_ref was the idle follower's own output on a pin with the tester's 10 pF (about 145 ns).
- With det_ref moved behind an amplifier, the readings still rose with about 150 ns: the gain-41 amplifiers had a closed-loop bandwidth of 1.6 MHz (an AC run of the mix path, a 1 V AC source in series with its input, in a copy of that run's deck). The output stage's pole with the pin's 10 pF sat near 4 MHz, and the cs device's gate (W 16, L 2) loaded the first stage so that the 0.2 pF Miller capacitor split the poles poorly.
- Once the amplifiers were fast, the mix reading fell by 7 % over 200 ns at ss_cold: the mix node's DC ramps by about 20 mV/us for microseconds after the source step (stage 2 and the mixer's IF node settling), and the 60 kohm from vfb to the mix follower's gate turned that ramp into a gate offset of Rmix Ctop times the slope.

## Fix

- det_ref is now driven by a third gain-41 amplifier, the same as the other two, from the idle follower; the three pins have the same response, and the meter's differences keep no tail of det_ref.
- Each amplifier has four times the tail (56 uA) and output (250 uA) current, a cs device of L 0.5 with loads of W 8, and 0.1 pF of Miller capacitance. In the AC run the closed-loop bandwidth is 8.2, 5.2, 7.3 and 11.6 MHz at tt, ss_hot, ss_cold and ff_cold, with no peaking.
- Rmix is 6 kohm (l = 6.4): Cbot shunts the RF at the gate anyway, and the ramp's offset is ten times smaller.
- The bench switches the source on at 30 ns and reads at 0.38 to 0.42 and 0.48 to 0.52 us, so it simulates 0.52 us. (A first try read at 0.35 and 0.45 us; at the ff crossing, 105 C with high R and C, the windows then opened after only 5.08 time constants.)
- Every simulation of the macro's configuration now uses ngspice's KLU solver in place of SPARSE 1.3 (`[spice] options` in `signoff/lna.toml`): the testmode run at tt gave the same figures to the last printed digit and the same calibration table, in 486 s against 757 s, both with other runs beside them.

On the extracted core (`signoff sim signoff/lna.toml testmode --corner C`, with the first try's windows and before the calibration was made again) the time constant is 43, 58, 41 and 34 ns at tt, ss_hot, ss_cold and ff_cold, the ratio moves by at most 0.012 dB between windows, the smallest change is 4.1 mV, and one run took about 10.5 minutes with six runs side by side, against about 25 before. With the final windows the windows open after 8.1 time constants at tt and 6.0 at ss_hot. Trying 40 ps for the largest step in place of 20 ps (schematic, tt) gave the same number of time points: the step is set by the error control, not by the limit.

The cost is the detector's current: about 1.0 mA in test mode, against the plan's 0.3 mA, still inside the 12 mA supply row. The detector is a schematic with wire estimates; it is not drawn.

## Result

The whole `.ci/run` on a clean clone of the commit with these changes (and the noise benches put back on SPARSE, the whole-macro bench's search started at 1.3 us) passed in 1569 s, 26 minutes, on 8 cores, against 62 to 69 minutes before. The run before it failed only because `.noise` does not run under KLU.
