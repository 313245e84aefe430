# Raising test_en at the final code

The `testmode_step` bench trims, sets the code one above the one found with the comparator on, and raises test_en at 300 ns. With the first detector it gave 773 ns of core-current settling to 0.1 LSB and one cmp edge later than 400 ns after the step (extracted core at tt, the bench's deck with the old detector swapped in, outside CI). va - vb swung from -45 to +36 mV against an LSB of 4.9 mV, vbn fell by 31 mV and the core current by 11 %.

## Cause

Two switches closed onto bias nodes at the step. One put three mirror gates, held at 0 V, onto vbn. The other put Csink and the three sink gates, also at 0 V, onto va.

## Fix

- The amplifiers' bias branch is always on: three vbn units into a pfet diode (pdiode) with 1 pF to vdd. Test mode switches only pb, the amplifiers' gate node, which sits behind 100 kohm from pdiode, so pb's 1.2 pF of gate charges slowly.
- The sinks stay biased from va in both modes, through 200 kohm into their gates. With test_en low the followers are off because their gate bias (vfb) is switched off, and the sinks sit in triode with no current.

## Failures on the way

- With 8.5 kohm in place of 200 kohm to the sinks, the sinks' channel charge, released as the followers woke, still reached va. va - vb rose from -1.5 to +0.1 mV and crossed zero for about 100 ns, and only the comparator's slow response kept cmp low. At 200 kohm the change of va - vb is 0.26 mV and the core current moves by 0.03 LSB.
- With the always-on mirror's gates straight on vbn, the ac bench at tt with test_en low gave S11 of -18.50 dB against -19.20 dB before, and 0.2 dB more gain at the band edges. vdd's RF reaches pdiode, and the mirror's Cgd carried it onto vbn and through the DAC and the replica back to M1's gate. The mirror's gates now sit behind 100 kohm and 0.5 pF of their own (vbn_det), and the ac bench gives -19.34 dB, 17.79 dB of gain and 15.92 dB at the edges, against -19.20, 17.81 and 15.91 dB before; the NF is 3.09 dB as before.

## Result

`signoff sim signoff/lna.toml testmode_step --corner tt,ss_hot,ss_cold,ff_cold` (extracted core): no cmp edge after 400 ns at any corner, and the core current stays within 0.1 LSB except during the 1.3 to 1.5 ns of the test_en edge itself. One run takes about 35 s. After the step, det - det_ref is still 0.24 mV from its final value at 1.2 us after test_en, because the sinks' gates settle with about 0.5 us. The procedure therefore waits 20 us after test_en.
