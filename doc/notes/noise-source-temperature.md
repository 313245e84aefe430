# Source resistor temperature in ngspice 45

The noise bench was to hold the source resistor at 290 K with an instance `temp=16.85`.

## Cause

In small resistor decks run by hand in ngspice 45 (not kept), the noise temperature of such a resistor comes out as the given temperature plus TNOM, so 317 K at every corner. That reads about 0.2 dB high at 3 dB of NF.

## Fix

The source resistor is noiseless (`noisy=0`) and the measurement adds its 290 K noise, F = 1 + inoise^2 / (4 k 290 Rs).
