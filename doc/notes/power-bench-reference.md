# Power bench stalled on its reference source

The first power bench modelled the bench reference as one behavioural source, a current of 20 uA plus (vdd - V(ibias)) / 1 Mohm scaled by a control voltage that followed en. At tt on the schematic the run took 317 s for the first microsecond, and `rusage` showed about 37 Newton iterations for every time point (52,987 for 1,440 points before en had even fallen).

## Cause

The behavioural source ties its current to V(ibias), which the reference diode holds at the high-gain node of the bias loop. Each step then needed dozens of iterations to agree on both. Replacing it by the fixed source of the other benches ran the same interval in 0.07 s.

## Fix

- The reference is a PWL current source that follows en with a 20 ns edge, and its 1 Mohm goes with it through a bench switch (`Sref`, 1 ohm on, 1e15 ohm off). The whole bench (10 us, off current, wake with 40 bursts) then ran in 67 s at tt on the schematic.

## Gain read in the bursts

With ngspice's default trtol the bursts held about 8 time points a period, and the settled gain read 18.61 dB against 19.28 dB from the ac bench (tt, schematic). With `trtol=2` it reads 19.11 dB for about the same run time, because the bursts were also thinned from every 50 ns to every 100 ns. The wake is taken against the bench's own settled gain, so the remaining 0.17 dB is common to every read.

## Bursts jumped by long steps

To afford a 100 us sleep the bench lets steps grow to 1 us while nothing moves. On the extracted core at tt three bursts then came out with gains of 63 to 127 dB: the steps went from one corner of a pulse to the next and met the sine at points where it was near zero, so the time-step control never saw the tone. The burst envelope is now a PWL with a vertex every 0.1 ns on its flat top, which forces steps inside every burst, and the post script fails when the tone at the pad in any burst is under a tenth of the others. While M1 wakes the pad amplitude legitimately falls to about half (0.0042 against 0.0089 V at ss_cold), so the limit is not tighter.

That envelope was a repeating PWL (`r=0` with a delay). In the whole sign-off of the merged macro the burst at 101.1 us was jumped again at ff, 105 C, 1.98 V, and the post failed on it as it should. ngspice does not hold a repeating PWL's vertices as breakpoints past its first period. The envelope is now one plain PWL with every burst written out (`benches/fixtures/power_bursts.inc`, written by `python3 benches/power_bursts.py` from the post's burst times and checked by `make check-generated`), so every vertex is a breakpoint. `signoff sim signoff/power.toml power --corner ff_hot_high,tt` then read all twenty bursts at both corners (wake 0.605 and 0.904 us).
