# Limit cycle at the final code

The step bench (`signoff sim signoff/lna.toml step --corner tt`, schematic) stepped the code from 16 to the final code 17 with the comparator enabled. va - vb settled to 0.1 mV in 50 ns, but cmp then crossed mid-rail every 200 to 400 ns for the rest of the run, and va - vb, vbn, vbp and vcas moved with it by about 1 mV. The first cut showed the same cycle at ss_cold, there with 9 mV of swing.

## Cause

At the final code the residual va - vb was 0.08 mV, well inside the comparator's linear range. Each edge of cmp takes the output sink in and out of saturation, and its Cgd kicks the sink's gate. That gate was the comparator's filtered copy of ibias, so the kick reached ibias, vbn and the DAC reference, and through the tail gate the pair's common mode, which moves va and vb unequally. Either path closes a loop around the comparator.

## Fix

- The comparator's bias comes from a diode of its own, fed through a pfet mirror from vbn, so no kick reaches ibias or vbn.
- The output sink has its own gate switch, and the tail gate is held by 0.45 pF.
- About 0.2 uA into out1 while cmp is high gives near 0.4 mV of hysteresis at the input.
- The controller enables the comparator only during a search, so nothing toggles after trim_done.

With the first two changes the step bench still counted 10 late cmp edges at tt; with the hysteresis it counts none at every corner, and va - vb settles in 23 to 207 ns (step bench, schematic and then extracted core).

## Bench traps met on the way

- In ngspice 45, `>` between a vector and a number returns the vector's values, not 0 and 1, so the first edge count read zero while cmp toggled. The bench uses `gt`.
- `alter @vcode$bit[pwl]` inside a `foreach` leaves the source unchanged without an error, so the bench writes the five bits out one by one.
