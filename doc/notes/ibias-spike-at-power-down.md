# ibias driven to 6.5 V at power-down

The first power bench at tt (schematic) showed V(ibias) rising to 6.5 V for a few nanoseconds as en fell, before the clamp pulled it to vss.

## Cause

The switch between ibias and the reference diode was gated by en itself and the clamp by its inverse, sleep. While en fell from about 1.1 V to the inverter's trip point the switch was already off and the clamp not yet on. The bench reference still carried part of its 20 uA then, because it follows en with a 20 ns edge, and it charged the few femtofarads of ibias without limit. On silicon the ESD diode would catch the pin near vdd + 0.7 V, but the reference would still see the full swing.

## Fix

The diode switch is driven from awake, a second inverter after sleep, so the clamp closes before the diode is cut (and opens before it is joined again at wake). The gap at wake lasts one inverter delay, while the reference is still at the foot of its ramp.
