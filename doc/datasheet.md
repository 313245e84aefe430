# sucrose-lna: 2.45 GHz low-noise amplifier macro, SKY130

sucrose-lna is the low-noise amplifier of a Bluetooth Low Energy and IEEE 802.15.4 receiver. It takes a single-ended 50 ohm RF pad at 2.4 GHz and drives the sources of the mixer's nfet_01v8 switch pair directly, so no balun or output match is needed. The input match is a two-resonator band-pass network built with capacitive admittance inverters and two board coils. It covers 2.2 to 2.7 GHz. An inductively degenerated nfet_01v8 cascode gives most of the gain at low noise, and an inductor-free common-source stage drives the mixer. A five-bit constant-gm trim, run by a small SystemVerilog controller, holds the first stage's gm against process, supply, temperature and resistor spread. A test mode turns the pad and output amplitudes into DC voltages, so that a tester with a CW source and a DC meter can measure the gain.

## Summary

Figures from the sign-off run on the drawn and extracted core (see [Where the figures come from](#where-the-figures-come-from)), over the four corners of the [operating conditions](#operating-conditions).

| parameter | typical (tt) | worst of four corners | limit |
|---|---|---|---|
| band | 2.2 to 2.7 GHz | | |
| voltage gain, pad to mixer, 2.45 GHz | 17.87 dB | 17.48 dB | at least 13 dB |
| gain at 2.2 and 2.7 GHz | 16.02 dB | 16.02 dB | at least 10 dB |
| S11, 2.2 to 2.7 GHz | -18.2 dB | -14.5 dB | at most -8 dB |
| noise figure, 2.45 GHz | 3.08 dB | 4.00 dB | at most 5.0 dB |
| input P1dB | -19.4 dBm | -20.6 dBm | at least -22 dBm |
| input IP3, two tones 1 MHz apart (transistors, tt only) | -9.5 dBm | | |
| stability factor mu, 0.1 to 10 GHz | 1.35 | 1.29 | above 1 |
| supply current, normal / test mode | 8.94 / 10.15 mA | | at most 12 mA |
| supply current with en low (ff, 105 C: 4.92 uA at 1.98 V) | 0.013 uA | 0.44 uA | at most 1 uA at tt, 10 uA |
| wake from en rising to gain within 0.5 dB, code held | 0.90 us | 1.40 us | at most 2 us |
| test-mode gain error | 0.01 dB | 0.70 dB | at most 2 dB |
| test-mode read, error plus 3 sigma of its noise | 0.52 dB | 1.29 dB | at most 2 dB |
| supply | 1.80 V | 1.62 to 1.98 V | |
| temperature | 27 C | -40 to 105 C | |

## Block diagram

```
              L1 off-chip   L2 off-chip
                  |             |
 rf_in --C01--+- res1 --C12--+- res2 --C23--+-- g1                 vdd       vdd
              |              |              |                       |         |
             Cr1            Cr2          M1 (nfet_01v8)   vcas--M2 cascode   R_L    M4 lvt pfet load
          (vss_rf)       (vss_rf)           |                       |         |      |
                                           src -- Ls off-chip      out1 --Cc--+-- M3 CS --+--Co-- mix --> switch-pair sources
                                                                              +--Rf-------+--Csh--Rsh
 ibias --> bias --> trim_dac(code) --+--> M_A diode (8 fingers of M1) --va--R_B--> g1
                                     +--> M_B diode (16 x M_A) over R_S
 bias (own branch) --> comparator (va, vb, cmp_en) --> cmp
 trim_clk, rst_n, trim_start, cmp --> sar_trim (SystemVerilog) --> trim_code[4:0], trim_done, cmp_en
 test_en --> detector: pad, mix and idle followers, three gain-41 amplifiers --> det_in, det, det_ref
 en --> bias (ibias clamp, vbn, vcas and vbp off, stage 2 header off, test_en gated), sar_trim (search ended, code kept)
```

C23 and M1's gate capacitance form the third inverter, and the real part omega_T Ls of the degenerated gate is the filter's load. The trim sets the first stage's current so that gm of the replica M_A equals about 2(1 - 1/sqrt(16))/R_S, with R_S of the same res_generic_po as R_L, so gm1 R_L and omega_T Ls stay put while the current moves.

## Pins

| pin | kind | use |
|---|---|---|
| rf_in | RF in | 50 ohm port and pad, AC-coupled by C01; DC path to ground through L1 |
| res1, res2 | RF | resonator nodes, each to an off-chip shunt coil (L1, L2) |
| src | RF | source of M1, to the off-chip degeneration coil Ls |
| mix | RF out | AC-coupled (10 pF) output into the switch-pair sources; the mixer sets their DC |
| vdd | supply | 1.62 to 1.98 V |
| vss_rf | ground | returns of the match capacitors, pad ESD and M1's bulk, bonded beside the coil grounds; tied to vss inside stage 2 by 1 pF and 100 ohm, with no DC path |
| vss | ground | stage 2, bias, comparator, detector and logic |
| ibias | analog in | reference current of the Operating conditions, into a diode-connected nfet; off while en is low, when the macro clamps ibias to vss |
| trim_clk | digital in | trim clock, 1 to 10 MHz |
| rst_n | digital in | active-low reset; code 10000 after reset |
| trim_start | digital in | asynchronous; a rising edge held for at least two trim_clk periods starts a search |
| en | digital in | high powers the analog core; low turns every branch off, ends a search and keeps trim_code and trim_done; the chip stops trim_clk and its reference while en is low |
| test_en | digital in | high turns the detector on; ignored while en is low |
| trim_code[4:0] | digital out | code of the last search |
| trim_done | digital out | high once a search has ended, until the next start or reset |
| det, det_in, det_ref | analog out | amplified mix reading, amplified pad reading and the idle reference; held at vss when test_en is low |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.62 to 1.98 V (1.80 V typical) |
| junction temperature | -40 to 105 C |
| reference current ibias | 20 uA, with 1 Mohm to vdd in parallel, as in every bench; the trim codes of this datasheet are for this source |
| source | 50 ohm |
| load at mix | sources of the mixer's switch pair (two nfet_01v8, W = 5 um in 5 fingers, L = 0.15 um), one LO phase held on with its gate at vdd, IF side biased at 0.5 V |
| board coils | L1 = 2.70 nH, L2 = 2.575 nH, Ls = 0.90 nH, Q = 30 at 2.45 GHz, returned to board ground |
| bond wires | 0.5 nH on each of vdd, vss and vss_rf |
| pad capacitance | 150 fF to vss_rf on each of rf_in, res1, res2 and src |
| trim clock | 1 to 10 MHz |

Every bench runs with the reference, load at mix, board coils, bond wires and pad capacitance above. The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, high R and C), ss_cold (1.62 V, -40 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C).

### Bond wires

Every RF row depends on the bond wires on vdd, vss and vss_rf, because the match returns through vss_rf and stage 2 through vss. We swept all three together from 0.5 to 1.0 nH with `make bond-sweep RECORD_JOBS=2` (the ac and noise benches at every corner on the extracted core, with the circuits of b4ec369). The S11, gain, band-edge gain, mu and NF rows hold up to 0.8 nH at tt, 0.9 nH at ss_hot, 0.6 nH at ss_cold and 0.7 nH at ff_cold, so up to 0.6 nH at every corner. S11 is the first row to go: at 0.7 nH it reads -7.9 dB at ss_cold. The P1dB row is not part of the sweep.

| bond wires (nH) | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|
| worst S11 of four corners (dB) | -15.4 | -9.7 | -7.9 | -7.2 | -6.7 | -6.3 |
| least gain at 2.45 GHz (dB) | 17.4 | 17.8 | 18.9 | 20.1 | 19.1 | 18.4 |
| least gain at the band edges (dB) | 15.9 | 15.2 | 13.4 | 12.8 | 12.5 | 12.2 |
| least mu | 1.30 | 1.30 | 1.17 | 1.09 | 1.06 | 1.07 |
| worst NF (dB) | 4.01 | 4.04 | 4.10 | 4.10 | 4.05 | 4.01 |

## Electrical characteristics

The rows of the specification at the four corners, on the extracted core with the code found by the trim search at each corner. The limits are the specification's.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S11, worst 2.2 to 2.7 GHz (dB) | at most -8 | -18.2 | -16.2 | -14.5 | -15.5 |
| gain, pad to mix, 2.45 GHz (dB) | at least 13 | 17.87 | 18.26 | 18.88 | 17.48 |
| gain at 2.2 and 2.7 GHz, worse (dB) | at least 10 | 16.02 | 16.08 | 16.37 | 16.14 |
| NF at 2.45 GHz (dB) | at most 5 | 3.08 | 4.00 | 2.77 | 2.41 |
| input P1dB at 2.45 GHz (dBm) | at least -22 | -19.4 | -20.6 | -20.2 | -19.5 |
| mu, least from 0.1 to 10 GHz | at least 1 | 1.35 | 1.29 | 1.32 | 1.49 |
| test mode: gain error (dB) | at most 2 | 0.01 | 0.70 | 0.39 | 0.21 |
| supply current, test mode (mA) | at most 12 | 10.15 |  |  |  |
| whole macro with controller, gain (dB) | at least 15 | 17.75 |  |  |  |
| whole macro with controller, gain (dB) | at least 13 | 17.75 | 18.11 | 18.76 | 17.41 |
| model: gain error against the transistors (dB) | at most 1 | 0.481 | 0.581 | 0.775 | 0.792 |
| code held: S11 (dB) | at most -8 | -16.3 | -15.3 | -14.7 | -18.1 |
| code held: gain (dB) | at least 13 | 17.92 | 19.29 | 18.40 | 16.50 |
| code held: gain at 2.2 and 2.7 GHz (dB) | at least 10 | 15.91 | 17.29 | 15.80 | 14.39 |
| code held: NF (dB) | at most 5 | 2.51 | 2.58 | 4.23 | 3.81 |
| code held: input P1dB (dBm) | at least -22 | -19.7 | -20.8 | -19.4 | -17.5 |
| test mode: smaller change at -30 dBm (mV) | at least 3 | 4.6 | 3.7 | 4.6 | 4.2 |
| test mode: first window after (time constants) | at least 5 | 8.5 | 6.0 | 8.8 | 10.6 |
| test mode: gap between windows (time constants) | at least 1 | 2.4 | 1.7 | 2.5 | 3.0 |
| test mode: ratio drift between windows (dB) | at most 0.05 | 0.008 | 0.012 | 0.014 | 0.004 |
| test mode: overshoot after the source step (%) | at most 25 | 3.4 | 0.8 | 2.7 | 6.4 |
| test-mode gain error plus 3 sigma of the detector's noise on a read of 130 averaged off/on pairs (dB) | at most 2 | 0.52 | 1.29 | 0.84 | 0.78 |
| cmp edges later than 400 ns after test_en rises, at the final code plus one with the comparator on | at most 0 | 0.00 | 0.00 | 0.00 | 0.00 |
| settling of the core current to 0.1 LSB after test_en rises (ns) | at most 400 | 1.67 | 1.63 | 1.65 | 2.21 |
| model: own gain (dB) | at least 13 | 17.39 | 17.67 | 18.10 | 16.68 |
| trim code | at least 3 and at most 28 | 16 | 15 | 11 | 15 |
| settling of va - vb after a code step (ns) | at most 400 | 147 | 175 | 65 | 161 |
| time constant of M1's gate after a step to the final code; the system bench's gain windows open five of 320 ns after trim_done (ns) | at most 320 | 233.33 | 310.31 | 278.23 | 197.18 |
| cmp edges later than 400 ns after a code step | at most 0 | 0 | 0 | 0 | 0 |
| whole macro, cmp edges after trim_done | at most 0 | 0 | 0 | 0 | 0 |
| whole macro, gain drift between windows (dB) | at most 0.05 | 0.0015 | 0.0021 | 0.0028 | 0.0005 |
| first gain window after trim_done, in time constants of M1's gate at the step bench's bound of 320 ns | at least 5 | 5.15 | 5.15 | 5.15 | 5.15 |
| time between the two gain windows, in time constants of M1's gate at 320 ns | at least 1 | 1.09 | 1.09 | 1.09 | 1.09 |

### Over mismatch

Ten fixed-seed mismatch samples a corner, with the trim search run on each sample.

| row | limit | corner | samples | least | greatest |
|---|---|---|---|---|---|
| gain at 2.45 GHz (dB) | at least 13 | tt | 10 | 17.71 | 18.13 |
| test-mode gain error (dB) | at most 2 | tt | 10 | 0.00 | 0.23 |
| first-stage current after trim (mA) | reported | tt | 10 | 4.15 | 4.81 |
| first-stage current after trim (mA) | reported | ss_hot | 10 | 4.28 | 4.95 |
| first-stage current after trim (mA) | reported | ss_cold | 10 | 2.77 | 3.42 |
| first-stage current after trim (mA) | reported | ff_cold | 10 | 3.56 | 4.31 |
| first-stage current at code 16 (mA) | reported | tt | 10 | 4.10 | 4.65 |
| first-stage current at code 16 (mA) | reported | ss_hot | 10 | 4.44 | 4.92 |
| first-stage current at code 16 (mA) | reported | ss_cold | 10 | 3.44 | 4.01 |
| first-stage current at code 16 (mA) | reported | ff_cold | 10 | 3.59 | 4.17 |
| test-mode gain error plus 3 sigma of the detector's noise, over mismatch (dB) | at most 2 | tt | 10 | 0.52 | 0.74 |
| least room of det, det_in and det_ref to either rail, source off; the output sink's VDSAT is 160 mV at ss_cold, and 40 mV more covers the changes (mV) | at least 200 | ss_cold | 10 | 316.48 | 550.00 |
| least room of the three pins to vdd, source off; the output source's VDSAT is 350 mV at ss_cold (mV) | at least 400 | ss_cold | 10 | 778.11 | 1217.49 |
| trim code | at least 3 and at most 28 | tt | 10 | 16 | 18 |
| sigma of the trim code (LSB) | at most 1 | tt, sigma of 10 |  | 0.67 | 0.67 |

### Design margins

Stretch rows gate nothing. They are the targets of the design review, printed beside the limits.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S11, worst 2.2 to 2.7 GHz (dB) | at most -10 (stretch) | -18.2 |  |  |  |
| NF at 2.45 GHz (dB) | at most 4 (stretch) | 3.08 |  |  |  |
| gain at 2.45 GHz, low end of the target (dB) | at least 17 (stretch) | 17.87 |  |  |  |
| gain at 2.45 GHz, high end of the target (dB) | at most 18 (stretch) | 17.87 |  |  |  |
| input P1dB, 3 dB inside the limit (dBm) | at least -19 (stretch) | -19.4 | -20.6 | -20.2 | -19.5 |
| NF, 0.5 dB inside the limit (dB) | at most 4.5 (stretch) | 3.08 | 4.00 | 2.77 | 2.41 |
| NF at 2.45 GHz at every corner against the 4.0 dB that the specification sets as a stretch at typical, extracted (dB) | at most 4 (stretch) | 3.08 | 4.00 | 2.77 | 2.41 |
| code held: NF, 0.5 dB inside the limit (dB) | at most 4.5 (stretch) | 2.51 | 2.58 | 4.23 | 3.81 |

### Trim controller

The self-checking bench and reset test run in Icarus; the flow is OpenROAD-flow-scripts on sky130hd, timed with a 5 % derate at the hot slow library (ss_100C_1v60) and the cold fast one (ff_n40C_1v95). The cold slow library (ss_n40C_1v60) gives 8.89 and 0.65 ns in the flow's log.

| row | limit | figure |
|---|---|---|
| controller bench failures | at most 0 | 0 |
| outputs unknown after reset | at most 0 | 0 |
| routing violations | at most 0 | 0 |
| setup slack, ss_100C_1v60 (ns) | at least 0 | 9.20 |
| hold slack, ss_100C_1v60 (ns) | at least 0 | 0.64 |
| setup slack, ff_n40C_1v95 (ns) | at least 0 | 9.66 |
| hold slack, ff_n40C_1v95 (ns) | at least 0 | 0.16 |

### Extracted, schematic and model side by side

| figure | netlist | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S11, worst 2.2 to 2.7 GHz (dB) | extracted | -18.2 | -16.2 | -14.5 | -15.5 |
| S11, worst 2.2 to 2.7 GHz (dB) | model | -18.6 | -16.2 | -15.4 | -22.1 |
| gain at 2.45 GHz (dB) | extracted | 17.87 | 18.26 | 18.88 | 17.48 |
| gain at 2.45 GHz (dB) | model | 17.39 | 17.67 | 18.10 | 16.68 |
| gain at 2.2 and 2.7 GHz (dB) | extracted | 16.02 | 16.08 | 16.37 | 16.14 |
| gain at 2.2 and 2.7 GHz (dB) | model | 14.93 | 14.70 | 14.96 | 14.68 |
| NF at 2.45 GHz (dB) | extracted | 3.08 | 4.00 | 2.77 | 2.41 |
| NF at 2.45 GHz (dB) | model | 3.32 | 4.31 | 3.08 | 2.55 |
| input P1dB (dBm) | extracted | -19.4 | -20.6 | -20.2 | -19.5 |
| input P1dB (dBm) | model | -19.5 | -19.0 | -19.9 | -19.4 |
| mu, 0.1 to 10 GHz | extracted | 1.35 | 1.29 | 1.32 | 1.49 |
| test-mode gain error (dB) | extracted | 0.01 | 0.70 | 0.39 | 0.21 |

The model rows come from the model bench of the same sign-off run, with every parameter taken from the block runs at that corner. The schematic column was not made again for the circuits of this run. At 26bb08d, before the detector, stage 2's header and the bias block's power-down were added, the extracted core had 1.3 to 1.7 dB less gain than the schematic at 2.45 GHz.

### Corner crossings

Run once outside CI by `python3 benches/crossings.py` (extracted core, schematic bias, comparator and detector), after the ground tie of stage 2 and the detector's redesign; the testmode rows were run again with the final reading windows (`signoff sim build/crossings/crossings.toml testmode --corner ss_cold_low_rc,ff_hot_high_rc`):

| bench | ss, -40 C, 1.62 V, low R and C | ff, 105 C, 1.62 V, high R and C |
|---|---|---|
| ac: S11, gain, edge gain (dB), mu | -21.1, 17.2, 15.9, 1.38 | -15.6, 17.2, 14.5, 1.37 |
| noise: NF (dB) | 2.62 | 4.03 |
| p1db: IP1dB (dBm) | -20.8 | -18.0 |
| trim: code, core current (mA), vbp (V) | 19, 3.98, 0.65 | 15, 4.02, 0.95 |
| step: settling (ns), late cmp edges | 73, 0 | 131, 0 |
| testmode: time constant (ns), windows open after (time constants), smallest change (mV), error (dB) | 34, 10.3, 4.5, 0.35 | 63, 5.6, 5.0, 0.50 |

Every locked row of these benches holds at both crossings. The IP1dB margin (-19 dBm, a stretch row) is missed at the cold one.

At the two ends of the trim range (ss, 105 C, 1.62 V, low R and C; ff, -40 C, 1.98 V, high R and C) the search ends at codes 24 and 9, leaving four codes or more to either end.

## Typical curves

Drawn by `make figures` from the waveform files of the same sign-off run, on the extracted core.

![S11 and gain against frequency](datasheet/s11_gain.png)

The NF across the band comes from the model bench's noise run of the extracted core (2.0 to 2.9 GHz), which agrees with the noise bench at 2.45 GHz at every corner. The NF row applies at 2.45 GHz only. At the top of the band the NF rises to 3.75 dB at tt and 5.12 dB at ss_hot (2.7 GHz).

![NF against frequency](datasheet/nf.png)

![Output against input power](datasheet/p1db.png)

![Trim code and core current](datasheet/trim.png)

![Test-mode readings against gain](datasheet/testmode.png)

The output in the P1dB plot is the amplitude at mix in dBV, because mix drives the switch pair and not a 50 ohm load. The test-mode plot shows the gain the tester would compute from the metered changes against the transistors' gain of the same transient.

## Power-down

With en low the bias block cuts the reference diode from ibias, clamps ibias to vss, pulls vbn and vcas to vss and vbp to vdd, and opens a 480 um standard-Vt pfet header above stage 2's M4, so every analog branch carries only leakage. The detector's enable is en and test_en together, and the controller holds cmp_en low. The controller keeps trim_code and trim_done: en low clears a flag asynchronously, which ends a search on the next clock as a reset would, and a trim_start edge counts only once trim_start has been seen low with en high. The chip must stop trim_clk and turn its reference current off while en is low. After en rises the bias comes back with the code held and no new search.

The power bench of `signoff/power.toml` holds en low from 1 to 100 us with 10 ns edges, the reference following en with a 20 ns edge. The off current is the mean of the vdd supply and reference currents from 90 to 100 us, and the controller's leakage is added from `cell_leakage_power` of its 71 sky130_fd_sc_hd cells in the kit's library nearest the corner. The wake is read from 4.5 ns bursts of -30 dBm at 2.45 GHz after en rises. Figures from the sign-off run of e9ac0d2 (extracted core):

| corner | off current (uA) | controller's part (uA) | wake to 0.5 dB (us) | mix DC step at en falling, rising (mV) |
|---|---|---|---|---|
| tt | 0.013 | 0.0002 | 0.90 | -798, 489 |
| ss_hot | 0.44 | 0.35 | 1.40 | -819, 489 |
| ss_cold | 0.005 | 0.000 | 1.11 | -841, 476 |
| ff_cold | 0.008 | 0.0003 | 0.71 | -763, 406 |
| ff, 105 C, 1.62 V | 2.93 | 0.38 | 0.61 | -734, 241 |
| ff, 105 C, 1.98 V | 4.92 | 0.55 | 0.61 | -750, 240 |

The limits are 1 uA at tt and 10 uA at every corner for the off current, and 2 us at the four corners for the wake (1 us at tt as a stretch row). V(ibias) stays within nanovolts of vss while en is low, and the reference and every tester pin carry under a picoampere.

![Gain and M1's bias after en rises](datasheet/wake.png)

## Trim

The trim must run once after power-up, with vdd and ibias settled. A search anywhere in -40 to 105 C serves the whole range, so the code is then held (the held rows above trim at one end of the range and run at the other).

1. Release rst_n. The code is 10000 and trim_done is low.
2. Run trim_clk at 1 to 10 MHz and raise trim_start for at least two clock periods. A start during a search restarts it.
3. The controller enables the comparator, waits one step of eight clocks for it to wake, then decides one bit a step, MSB first, eight clocks a step. Each decision reads the comparator six clocks after the code changed, which covers its 400 ns settling at 10 MHz.
4. trim_done rises after the fifth step, 48 clocks after the synchronised start edge (5.05 us after trim_start at 10 MHz in the whole-macro bench). The comparator is then disabled and draws no current, and the code is held until the next start or reset.

An RF signal may be present during the search; the whole-macro bench trims with -30 dBm at 2.45 GHz on the pad and finds the operating-point search's code at every corner. A search that starts because trim_start is already high when rst_n is released is intended.

## Test mode

In test mode the tester measures the pad-to-mixer gain with a CW source at 2.45 GHz and one DC meter of 0.1 mV resolution. The detector's own flicker noise is not small against the changes it reads, so the tester averages many short off/on pairs.

1. Set test_en high and wait at least 20 us, while the followers' sinks settle.
2. With the source off, read det - det_ref, then det_in - det_ref.
3. Apply -30 dBm and read det - det_ref, then det_in - det_ref.
4. Switch the source off and repeat from step 2, 130 pairs in all.
5. For each channel take the on reading less the off reading of the same pair, and average over the pairs: dV_det and dV_in. This removes the followers' offsets.
6. The gain is 10 log10(dV_det / dV_in) + 17.22 dB.

| procedure | value |
|---|---|
| meter | one DC meter, 0.1 mV resolution, its input switched between det - det_ref and det_in - det_ref |
| aperture of each reading | 1 ms |
| switching time before each reading (meter input, CW source) | 0.5 ms |
| readings a pair | 4: det off, det_in off, det on, det_in on |
| pairs | 130 |
| total | 0.78 s |
| wait after test_en rises | 20 us |
| CW source | 2.45 GHz, -30 dBm available at the pad, on or off within the switching time |

The detector settles within 0.35 us of a source step (five time constants of at most 58 ns at the corners), well inside the switching time. At -30 dBm each change is 4.0 mV or more at the corners, so the meter's rounding moves the gain by at most about 0.2 dB. The offset of 17.22 dB is the calibration (`benches/testmode_calibration.txt`), taken once from the testmode bench at tt on the extracted core; CI makes it again from its own tt run and fails on any difference.

The testmode bench also runs `.noise` on det - det_ref and det_in - det_ref with the source off and weighs each spectrum with this procedure (`rf/meter.py`). The row `test_read` holds the gain error plus 3 sigma of that noise within 2 dB at every corner and over mismatch.

| extracted core, `signoff sim signoff/lna.toml testmode --corner C` | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| changes at -30 dBm, det and det_in (mV) | 5.4, 4.9 | 5.5, 4.0 | 7.3, 4.9 | 4.8, 4.6 |
| sigma of the averaged changes, det and det_in (uV) | 117, 151 | 116, 150 | 112, 145 | 117, 152 |
| sigma of the read gain (dB) | 0.16 | 0.19 | 0.15 | 0.18 |
| gain error (dB) | 0.02 | 0.67 | 0.42 | 0.07 |
| gain error plus 3 sigma (dB) | 0.51 | 1.23 | 0.85 | 0.60 |

Over the 10 mismatch samples at tt (`--samples 10`) the gain error plus 3 sigma runs from 0.49 to 0.64 dB, and the gain error alone stays at 0.16 dB or less. Longer readings see more flicker. One pair of 20 ms readings every 80 ms, 12 pairs in all, gives 282 and 362 uV on the same spectra at tt.

Raising test_en moves the core current by less than 0.1 LSB and leaves cmp alone (`testmode_step`), so the detector can be enabled after trim. The detector and its bias draw about 1.2 mA from vdd while test_en is high (10.15 mA for the macro at tt), and 15 uA of that, the amplifiers' bias branch, stays on with test_en low (8.94 mA).

## Behavioural model

`model/lna.va` is a Verilog-A model of the macro for receiver simulations without the kit. `make model` compiles it with OpenVAF into `build/model/lna.osdi`, which ngspice loads with `pre_osdi`. Its pins are in (the pad), out (mix), vdd and gnd, and it is used with the board parts inside (coils, pads and the vss_rf and vdd bond wires), so a receiver bench connects a 50 ohm source to in and its mixer to out:

```
Nlna rf_in mix vdd 0 lna_blocks
.model lna_blocks lna cin=... (one card a corner, written by the model bench)
```

The model contains the two-resonator match as lumped capacitors on vss_rf, which returns to gnd through its bond wire and through the vdd decoupling and the vdd bond wire. M1 is a degenerated transconductor with its Cgs and that capacitance's loss, a body transconductance, a delay of its channel current and its channel noise between src and out1. The cascode passes part of M1's current to out1 with a further delay, and out1 carries R_L, its capacitance and stage 2's load. Stage 2 is a transconductor that saturates as vlim tanh(v/vlim), with its drain network, Co and mix's own shunt. The trim code is a parameter. It sets the core current, drawn from vdd, and M1's gm, and the part of M1's current that reaches out1 falls at low codes (the cascode node) and, below a headroom knee, at high codes (`doc/notes/model-code-law.md`).

The `model` bench builds a card at each corner from runs of each block alone at the corner's trimmed bias, which the macro's trim search on its operating point sets: the match's capacitors from lna_match's admittances, M1 and the stack from lna_cascode's, stage 2 from lna_stage2 into the mixer fixture, and the current against code from the DAC into the replica and the cascode at each code's va (`doc/notes/model-block-built.md`). Nothing is fitted to the macro's gain. The bench then runs the model and the macro and prints the model's figures beside the transistors'; `gain_error_db` is the `model_agreement` row.

| figure, block-built model against transistors | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gain at 2.45 GHz, macro / model (dB) | 17.80 / 17.32 | 18.17 / 17.57 | 18.71 / 17.97 | 17.42 / 16.64 |
| gain at 2.45 GHz, error (dB), row model_agreement | 0.48 | 0.60 | 0.75 | 0.78 |
| gain at 2.2 and 2.7 GHz, error (dB) | 1.03 | 1.41 | 1.49 | 1.35 |
| S11 at 2.2 and 2.7 GHz, macro / model (dB) | -19.2 / -18.7 | -17.3 / -16.2 | -15.4 / -15.4 | -17.1 / -22.2 |
| NF at 2.45 GHz, macro / model (dB) | 3.10 / 3.32 | 4.01 / 4.33 | 2.78 / 3.08 | 2.43 / 2.55 |
| input P1dB, macro / model (dBm) | -19.4 / -19.5 | -20.7 / -18.9 | -20.3 / -19.9 | -19.5 / -19.4 |
| gain against code 0 to 31, worst error (dB) | 2.76 | 4.11 | 3.30 | 1.73 |
| core current against code 0 to 31, worst error (%) | 1.57 | 2.01 | 2.13 | 1.68 |
| code law on the codes left out of its fit, transconductance to out1 (dB) | 0.028 | 0.143 | 0.036 | 0.025 |
| code law on the codes left out of its fit, core current (%) | 1.57 | 2.01 | 2.13 | 1.68 |

The model's gain lies 0.5 to 0.8 dB under the macro's at every corner, most of it in the match (pad to res2). Its S11, NF and IP1dB follow the transistors without being fitted to them. The first stage's charge, delays and body effect are taken at 2.45 GHz, which leaves 1.0 to 1.5 dB of error in the edge gain. The figures come from `signoff sim signoff/lna.toml model -j 1 --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/model-corners` on the extracted core, 130 to 170 s a corner.

The code law is fitted to the block runs at the even codes and the trimmed one. Its errors on the odd codes are fit-free checks and are printed by the bench (`code_law_held_out_db` and `code_law_held_out_current_pct`). Fit residuals, which a fit tunes and which therefore test nothing, are the law's errors on the codes it was fitted on, and every figure of the macro-fitted card below.

The bench also writes `lna_fitted.mod` (model `lna_fitted`), a card fitted to the whole macro at the trimmed code for receiver teams that want its figures there. Its gain at 2.45 GHz, S11, NF, IP1dB and gain against code are all fit residuals: stage 2's transconductance is solved for the macro's gain, the noise sources for its NF curve, vlim for its P1dB and the code law for its 32 gains. It is not compared with anything.

### Parameters

The block-built cards, printed by `make model-table RUN=build/model-corners` from the run above. The coils and their loss at Q = 30, the pads, the two bond wires, R_B and the DAC's base are board or drawn values; every other parameter comes from a block run. Where the headroom knee is not reached (tt, ss_cold and ff_cold) the knee parameters only shape the gain at the top codes and have no physical meaning.

| parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cin | 152.95 fF | 152.95 fF | 152.95 fF | 152.95 fF |
| c01 | 1.3766 pF | 1.539 pF | 1.539 pF | 1.2229 pF |
| l1 | 2.7 nH | 2.7 nH | 2.7 nH | 2.7 nH |
| c1 | 404.1 fF | 434.03 fF | 434.03 fF | 376.21 fF |
| r1 | 1.2469 kohm | 1.2469 kohm | 1.2469 kohm | 1.2469 kohm |
| c12 | 643.39 fF | 721.6 fF | 721.6 fF | 569.79 fF |
| l2 | 2.575 nH | 2.575 nH | 2.575 nH | 2.575 nH |
| c2 | 228.09 fF | 237.31 fF | 237.31 fF | 219.68 fF |
| r2 | 1.1892 kohm | 1.1892 kohm | 1.1892 kohm | 1.1892 kohm |
| c23 | 8.6766 pF | 9.6936 pF | 9.6936 pF | 7.7136 pF |
| rb | 20 kohm | 20 kohm | 20 kohm | 20 kohm |
| cg | 471.92 fF | 449.15 fF | 460.94 fF | 499.53 fF |
| lrf | 500 pH | 500 pH | 500 pH | 500 pH |
| cdd | 10.58 pF | 11.758 pF | 11.827 pF | 9.4275 pF |
| rdd | 7.9626 ohm | 9.902 ohm | 8.6825 ohm | 6.5478 ohm |
| ldd | 500 pH | 500 pH | 500 pH | 500 pH |
| cgs | 1.1205 pF | 1.1118 pF | 1.1104 pF | 1.0748 pF |
| ls | 900 pH | 900 pH | 900 pH | 900 pH |
| csrc | 708.02 fF | 812.82 fF | 793.27 fF | 634.2 fF |
| ggs | 1.6775 mS | 2.0358 mS | 1.917 mS | 1.1979 mS |
| gmb | 15.408 mS | 14.097 mS | 13.904 mS | 16.042 mS |
| gm_delay | 8.8726 ps | 10.21 ps | 10.534 ps | 7.7211 ps |
| out1_delay | 23.54 ps | 28.526 ps | 29.2 ps | 19.461 ps |
| cgd | 12.522 fF | 15.709 fF | 8.8239 fF | 11.762 fF |
| alpha | 962.57e-3 | 976.69e-3 | 941.94e-3 | 986.07e-3 |
| alpha_exponent | 1.8555 | 2.4704 | 1.5983 | 2.7609 |
| gm | 63.792 mS | 58.591 mS | 65.586 mS | 67.557 mS |
| code | 16 | 15 | 11 | 15 |
| base_units | 8 LSB | 8 LSB | 8 LSB | 8 LSB |
| core_current | 4.3744 mA | 4.6219 mA | 3.739 mA | 3.9681 mA |
| current_exponent | 917.16e-3 | 924.16e-3 | 985.99e-3 | 904.59e-3 |
| gm_exponent | 850.42e-3 | 889.37e-3 | 841.29e-3 | 777.37e-3 |
| rl | 161.61 ohm | 194.92 ohm | 179.86 ohm | 133.98 ohm |
| cl | 338.17 fF | 368.03 fF | 340.8 fF | 318.92 fF |
| gin2 | 897.85 uS | 859.41 uS | 908.62 uS | 1.0084 mS |
| cascode_knee | 1.4116 V | 550.2 mV | 1.2179 V | 1.6016 V |
| m1_knee | 1.6629 V | 862.26 mV | 1.62 V | 1.98 V |
| knee_width | 5 mV | 41.267 mV | 5 mV | 46.894 mV |
| pass_voltage | 2.8368 V | 136.16 mV | 2.8239 V | 5 V |
| pass_exponent | 1.8123 | 442.97e-3 | 1.7473 | 1.0831 |
| sag_voltage | 3.1912 V | 1.562 V | 3.1384 V | 2.2062 V |
| g2 | 25.649 mS | 22.219 mS | 25.315 mS | 30.586 mS |
| vlim | 283.97 mV | 308.85 mV | 262.74 mV | 264.01 mV |
| rout | 59.514 ohm | 69.257 ohm | 62.531 ohm | 51.377 ohm |
| cout | 510.89 fF | 495.78 fF | 494.94 fF | 522.6 fF |
| co | 10.722 pF | 11.976 pF | 11.977 pF | 9.5353 pF |
| cmix | 77.176 fF | 77.072 fF | 77.12 fF | 77.323 fF |
| noise_voltage | 242.6 pV/rtHz | 287.84 pV/rtHz | 244.8 pV/rtHz | 221.66 pV/rtHz |
| noise_current | 3.7335 pA/rtHz | 4.1907 pA/rtHz | 3.2905 pA/rtHz | 3.2905 pA/rtHz |
| noise_drain | 39.839 pA/rtHz | 46.549 pA/rtHz | 33.172 pA/rtHz | 31.817 pA/rtHz |

### Trim-code sweep

`make model-trim RUN=build/signoff/lna` runs the compiled model at every code from 0 to 31 at each corner and writes the model's and the transistors' gain and core current to `build/records/trim_<corner>.csv`. It also checks the card's code law against the block runs at the codes left out of its fit, within 0.3 dB on the transconductance that reaches out1 and 3 % on the core current, and fails beyond either.

| corner | trimmed code | transistor gain at code 0 / 8 / 16 / 24 / 31 (dB) | model gain at the same codes (dB) |
|---|---|---|---|
| tt | 16 | 15.4 / 17.2 / 17.8 / 18.0 / 17.9 | 12.7 / 16.1 / 17.3 / 17.8 / 18.0 |
| ss_hot | 15 | 15.8 / 18.1 / 17.9 / 11.5 / 8.9 | 11.7 / 16.4 / 17.5 / 13.9 / 12.1 |
| ss_cold | 11 | 15.8 / 18.3 / 19.2 / 19.6 / 19.5 | 12.5 / 17.2 / 18.9 / 19.6 / 19.9 |
| ff_cold | 15 | 15.7 / 17.1 / 17.5 / 17.6 / 17.5 | 14.0 / 16.1 / 16.7 / 16.9 / 16.9 |

The record passed at every corner (`make model-trim RUN=build/model-corners`, on the block-built cards of the run above). On the held-out codes the law stays within 0.143 dB and 2.13 % of the block runs, the worst current at code 31, past the last fitted code. The assembled model's gain against code departs from the transistors' far more, by up to 2.8 dB at tt and 4.1 dB at ss_hot, both at code 0. Cgs, its loss, the channel delays and out1's capacitance are taken at the trimmed bias and held at every code, so the model is good near the trimmed code only. At ss_hot, where the stack leaves saturation above code 16, the model's gain falls 2 to 3 dB less than the transistors'. Away from ss_hot the transistors' gain rises by 2 to 4 dB from code 0 to the trimmed code and then flattens, which is what the constant-gm trim relies on (see [Limitations](#limitations)).

![Gain and core current against the trim code](datasheet/trim_sweep.png)

### Two-tone IIP3

`make model-iip3 RUN=build/signoff/lna RECORD_JOBS=4` drives the model at each corner with two tones at 2449.5 and 2450.5 MHz, -50 to -35 dBm a tone in 3 dB steps, into the mixer fixture. Each power is a 4 us transient whose last 2 us (two periods of the tone spacing) go through a DFT. The mixer fixture makes third-order products of its own, near -112 dBm at -50 dBm a tone at tt, so every power is run again with stage 2 made linear and those products are subtracted (`doc/notes/model-iip3-record.md`). The record fails when the slope of the fundamental leaves 1 +/- 0.1 or that of IM3 leaves 3 +/- 0.3.

The model's only nonlinearity is stage 2's tanh, whose vlim comes from stage 2's own compression, so its IIP3 follows from its P1dB and carries no two-tone information of the transistors. The transistors' IIP3 at tt comes from one two-tone run of the extracted macro, outside CI: `make transistor-iip3 RUN=build/model-corners` (tones at 2.44 and 2.46 GHz, -42, -38 and -34 dBm a tone, a 250 ns transient whose last 100 ns go through a DFT, after the trim search, with the mixer swapped for its impedance at 2.45 GHz as a series RC). Into the mixer itself, at -40 to -32 dBm a tone, the IM3 slope came out 3.45 and the intercept of each power fell from -7.2 to -9.1 dBm, because the switch pair makes products of its own as large as the macro's at the lowest power (`doc/notes/model-iip3-record.md`).

| run | IIP3 (dBm a tone) | slope of the fundamental | slope of IM3 | command |
|---|---|---|---|---|
| block-built model, tt | -10.96 | 0.990 | 2.974 | `make model-iip3 RUN=build/model-corners RECORD_CORNERS=tt` (11 minutes) |
| transistors, extracted macro, tt | -9.47 | 0.990 | 3.026 | `make transistor-iip3 RUN=build/model-corners` (15 minutes) |

The model's IIP3 lies 1.5 dB under the transistors' and 8.5 dB above its own input P1dB (-19.5 dBm). The model's products lie at 180 degrees from the tones' own product and 68 dB over the one-tone floor; the mixer's own products that were taken out ran from -110.8 to -80.0 dBm. The model record was run at tt only on the block-built cards; the other corners were not run again.

![Two-tone products](datasheet/two_tone.png)

## Touchstone files

`make touchstone` writes the two-port S-parameters of the extracted macro at every corner into `build/touchstone/lna_<corner>.s2p` (Touchstone 1.0, 0.1 to 10 GHz in 10 MHz steps, real and imaginary parts). They come from the ac bench's forward and reverse runs of a sign-off run (`RUN=`, by default `build/signoff/lna`), with the board coils, pads and bond wires in place and the code trimmed at that corner. Port 1 is rf_in and port 2 is mix, both referred to 50 ohm, with the mixer removed. Each file's comment lines name the corner, the trim code, the cells that were extracted and the run folder.

Note that S21 in these files is the gain into 50 ohm (12.6 dB at 2.45 GHz at tt) and not the gain into the mixer. The input match also depends on the load at mix, because the bond wires couple the output back to the input (S12 about -31 dB at 2.45 GHz at tt). With mix at 50 ohm the worst S11 in the band is -10.8/-9.5/-8.3/-10.7 dB (tt/ss_hot/ss_cold/ff_cold), against -19.2/-17.3/-15.4/-17.1 dB with the mixer in place. Terminated in the mixer's impedance (the model bench's load run) the files give the S11 row's curves again. A receiver simulation must therefore load port 2 with its own mixer, not with 50 ohm.

## Layout

The match, cascode, stage 2, trim DAC and replica are drawn with gdstk in the sky130 layers (`make layout`) and pass Magic and KLayout DRC and netgen LVS in their own sign-off configurations. The bias, comparator and detector are not drawn. They are simulated as schematics with estimated wire loads, and the macro has no top-level layout yet.

| cell | width x height (um) | area (mm2) |
|---|---|---|
| lna_match | 224.8 x 29.0 | 0.0065 |
| lna_cascode | 132.6 x 85.2 | 0.0113 |
| lna_stage2 | 99.6 x 144.5 | 0.0144 |
| trim_dac | 103.4 x 134.7 | 0.0139 |
| trim_replica | 97.1 x 20.1 | 0.0020 |

![lna_match](layout/lna_match.png) ![lna_cascode](layout/lna_cascode.png) ![lna_stage2](layout/lna_stage2.png) ![trim_dac](layout/trim_dac.png) ![trim_replica](layout/trim_replica.png)

## Limitations

- The input P1dB meets the specification's -22 dBm at every corner but misses the -19 dBm design margin of the review (-19.4 to -20.7 dBm). It is printed as a stretch row.
- The detector draws about 1.2 mA in test mode, against a planned 0.3 mA, because its amplifiers were made faster so that the readings settle in tens of nanoseconds (`doc/notes/detector-settling.md`). The supply row still holds (10.13 mA against 12 mA).
- At ss_hot the first stage runs short of headroom at high codes. out1 falls from 1.26 V at code 0 to 0.29 V at code 31, so the cascode leaves saturation, and the gain peaks at code 12 (18.4 dB) and falls to 11.5 dB at code 24 and 8.9 dB at code 31 (trim-code record on the extracted core; the out1 levels come from operating points at every code, run once for `doc/notes/model-code-law.md`). The trim ends at code 15 there, with 18.2 dB, and the rows hold. A part whose replica mismatch raised its code by eight or more at ss_hot would miss the gain row. The trim bench runs ten mismatch samples at every corner in each sign-off, and at ss_hot the code spreads from 15 to 17 over the ten samples (run of e9ac0d2), so such a part lies far outside the spread. The trim's range against the first stage's headroom is the first point to take up in a next revision.
- The input match depends on the load at mix, because the bond wires couple the output back to the input (S12 about -31 dB at 2.45 GHz at tt). With mix at 50 ohm the worst S11 in the band is -8.3 dB at ss_cold (see [Touchstone files](#touchstone-files)).
- The NF row applies at 2.45 GHz. At ss_hot the NF reaches 5.1 dB at 2.7 GHz, the top of the band (model bench's noise run of the extracted core).
- At en falling, d3 drops by about 0.8 V and Co carries the step onto mix, which goes about 0.3 V below ground for some 100 ns; at en rising mix overshoots by 0.24 to 0.49 V. It recovers through the mixer's IF bias and sets the slow part of the wake at ss_hot. No row holds it yet.
- While en is low va decays in subthreshold (0.50 V 1 us after en falls and 0.30 V after 98 us at tt, run of e9ac0d2), so the longer the part sleeps the further M1's gate charges at wake. The wake figures are for 99 us of sleep.
- The vdd decoupling still returns on vss_rf, the match's ground, and its 8 ohm adds about 0.3 dB of NF at ss_hot (`doc/notes/vdd-decoupling-return.md`).
- The detector's noise is simulated with the CW source off. With it on, and during the search, noise is not simulated (ngspice has no periodic noise analysis).

## Where the figures come from

Every figure of this datasheet comes from one of these runs.

| figures | netlist | run |
|---|---|---|
| rows at the corners and over mismatch, the controller's bench and flow, the model bench, power-down | extracted core (the five drawn cells as extracted by Magic, capacitance only), bias, comparator and detector schematic | whole `.ci/run` on a clean clone of e9ac0d2 (`make test`, so `signoff run` on every configuration), exit 0, 44 minutes (2640 s) on 8 cores; every configuration SIGNOFF PASS, the four faults of `signoff/lna.toml` and the DAC-unit fault caught, 385 tests passed, calibration equal |
| block-built model tables, parameters, trim-code record and IIP3 | compiled Verilog-A model built from block runs of the extracted core | `signoff sim signoff/lna.toml model -j 1 --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/model-corners`, then `make model-table`, `make model-trim`, `make model-iip3 RECORD_CORNERS=tt` and `make transistor-iip3` with `RUN=build/model-corners`, on the circuits before the detector, stage 2's header and the bias block's power-down were merged (0.07 dB of gain and 1 dB of S11 apart at tt) |
| bond-wire sweep | extracted core | `make bond-sweep RECORD_JOBS=2` on the circuits of b4ec369, before the same merge |
| Touchstone checks | extracted core | `make touchstone RUN=build/signoff/lna` on the sign-off run of 1478e7c's circuits, not made again |
| curves | extracted core, and the model for the records | `make figures` on the sign-off run of e9ac0d2 for s11_gain, nf, p1db, trim, testmode and wake; trim_sweep and two_tone from the older model records |
| corner crossings | extracted core | `python3 benches/crossings.py` at d78844b, before the detector's noise redesign, stage 2's header and the power-down; not made again |

The tables of [Electrical characteristics](#electrical-characteristics) and the side-by-side table were printed by `python3 doc/datasheet_tables.py --run build/signoff/lna` from the sign-off run. The sign-off labels the macro's rows "on the schematic" because `signoff/lna.toml` is of kind models; the netlists that it simulated for the five drawn cells were the extracted ones.
