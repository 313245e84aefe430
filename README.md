# sucrose-lna: 2.45 GHz LNA macro on SKY130

sucrose-lna is a low-noise amplifier hard macro for a Bluetooth Low Energy and 802.15.4 receiver on SKY130. It takes a single-ended 50 ohm pad at 2.4 GHz and drives the sources of the mixer's nfet_01v8 switch pair. A two-resonator band-pass match built with capacitive admittance inverters sets the band and the input impedance. An inductively degenerated nfet_01v8 cascode with a res_generic_po load gives most of the gain, and an inductor-free common-source stage drives the mixer. A five-bit constant-gm trim holds the first stage's gm against process, supply, temperature and resistor spread, and a test mode turns the pad and mix amplitudes into DC voltages for a tester with a CW source and a DC meter.

The circuit is hand-written SPICE on the sky130 kit under `PDK_ROOT`. The match, cascode, stage 2, trim DAC and replica are drawn by `layout/core.py` (gdstk) and every macro bench simulates them as extracted by Magic (capacitance only). The bias, comparator and detector stay schematic with estimated wire loads.

## Block diagram

```
              L1 off-chip   L2 off-chip
                  |             |
 rf_in --C01--+- res1 --C12--+- res2 --C23--+-- g1                 vdd       vdd
              |              |              |                       |         |
             Cr1            Cr2          M1 (nfet_01v8)   vcas--M2 cascode   R_L    M4 lvt pfet load
          (vss_rf)       (vss_rf)           |                       |         |      |
                                           src -- Ls off-chip      out1 --Cc--+-- M3 CS --+--Co-- mix --> switch-pair sources
                                                                              +--Rf-------+--Csh--Rsh (gain-setting shunt)
 ibias --> bias --> trim_dac(code) --+--> M_A diode (8 fingers of M1) --va--R_B--> g1
                                     +--> M_B diode (16 x M_A) over R_S
 bias (own branch) --> comparator (va, vb, cmp_en) --> cmp
 trim_clk, rst_n, trim_start, cmp --> sar_trim (SystemVerilog) --> trim_code[4:0], trim_done, cmp_en
 test_en --> detector: pad, mix and idle followers, three gain-41 amplifiers --> det_in, det, det_ref
 en --> bias (ibias clamp, vbn, vcas and vbp off, stage 2 header off, test_en gated), sar_trim (search ended, code kept)
```

## Results

The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, high R and C), ss_cold (1.62 V, -40 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). The figures below come from one whole `.ci/run` on a clean clone of e9ac0d2 (the sign-offs `signoff run signoff/lna.toml` and `signoff run signoff/power.toml`), on the drawn core as extracted by Magic, with the bias, comparator and detector as schematics with wire estimates. `signoff` labels the macro's rows "on the schematic" because both configurations are of kind models; the netlists it simulated for the five drawn cells were the extracted ones (`build/signoff/lna/netlists/`). The printed tables of that run are the record.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S11, worst 2.2 to 2.7 GHz (dB) | at most -8 | -18.2 | -16.2 | -14.5 | -15.5 |
| gain at 2.45 GHz (dB) | at least 13 | 17.87 | 18.26 | 18.88 | 17.48 |
| gain at 2.2 and 2.7 GHz (dB) | at least 10 | 16.02 | 16.08 | 16.37 | 16.14 |
| NF at 2.45 GHz (dB) | at most 5.0 | 3.08 | 4.00 | 2.77 | 2.41 |
| mu, 0.1 to 10 GHz | above 1 | 1.35 | 1.29 | 1.32 | 1.49 |
| IP1dB (dBm) | at least -22 | -19.4 | -20.6 | -20.2 | -19.5 |
| test-mode gain error (dB) | at most 2 | 0.01 | 0.70 | 0.39 | 0.21 |
| test-mode read, error plus 3 sigma of the detector's noise (dB) | at most 2 | 0.52 | 1.29 | 0.84 | 0.78 |
| smallest test-mode change (mV) | at least 3 | 4.6 | 3.7 | 4.6 | 4.2 |
| test-mode ratio drift between windows (dB) | at most 0.05 | 0.008 | 0.012 | 0.014 | 0.004 |
| detector windows open after (time constants) | at least 5 | 8.5 | 6.0 | 8.8 | 10.6 |
| test_en raised at the final code plus one: late cmp edges; core settling (ns) | 0; at most 400 | 0; 1.7 | 0; 1.6 | 0; 1.7 | 0; 2.2 |
| supply current (mA), test mode; normal mode | at most 12 | 10.15; 8.94 | | | |
| trim code | 3 to 28 | 16 | 15 | 11 | 15 |
| settling of va - vb after a code step (ns) | at most 400 | 147 | 175 | 65 | 161 |
| core current settling to 0.1 LSB after a code step (ns) | printed | 544 | 753 | 650 | 473 |
| time constant of M1's gate (ns) | at most 320 | 233 | 310 | 278 | 197 |
| cmp edges later than 400 ns after the step | 0 | 0 | 0 | 0 | 0 |
| code held from the other end of the range: S11 (dB), NF (dB), IP1dB (dBm) | -8, 5.0, -22 | -16.3, 2.51, -19.7 | -15.3, 2.58, -20.8 | -14.7, 4.23, -19.4 | -18.1, 3.81, -17.5 |
| whole macro with the controller: code, gain (dB), drift between windows (dB) | search code, 13, 0.05 | 16, 17.75, 0.0015 | 15, 18.11, 0.0021 | 11, 18.76, 0.0028 | 15, 17.41, 0.0005 |
| model built from its blocks: gain error (dB) | at most 1 | 0.48 | 0.58 | 0.78 | 0.79 |
| supply current with en low (uA), controller's leakage included | at most 1 at tt, 10 | 0.013 | 0.44 | 0.005 | 0.008 |
| the same at ff, 105 C, 1.62 V and 1.98 V (uA) | at most 10 | 2.93; 4.92 | | | |
| wake from en rising to gain within 0.5 dB, code held (us) | at most 2 (1 at tt, stretch) | 0.90 | 1.40 | 1.11 | 0.71 |
| mix DC step at en falling; rising (mV) | printed | -798; 489 | -819; 489 | -841; 476 | -763; 406 |

Over the 10 mismatch samples at tt the gain runs from 17.71 to 18.13 dB, the code from 16 to 18 (sigma 0.67 LSB), the test-mode error stays at 0.23 dB or less and the read's error plus 3 sigma at 0.74 dB or less; at ss_cold the least room of the detector's pins to either rail is 316 mV (row 200 mV). At ss_hot the trim bench's samples give codes 15 to 17. The margin rows of the reviews: gain at tt 17.87 dB (17 to 18, met), NF at most 4.00 dB and held NF at most 4.23 dB (4.5, met), NF 4.001 dB at ss_hot against the 4.0 dB stretch row at every corner (missed by 0.001 dB), IP1dB -19.4 to -20.6 dBm against -19 dBm (missed at every corner; printed as a stretch row).

The whole-macro bench (`system`: supply ramp with no operating point, controller in d_cosim, trim search at 10 MHz, two -30 dBm bursts at 2.45 GHz) finds the operating-point search's code at every corner, raises trim_done at 6.35 us, shows no cmp edge after it, and reads the gain 1.65 and 2.0 us after trim_done. The controller's flow is routed with no violation; with the 5 % derate its setup and hold slack are 9.20 and 0.64 ns with the hot slow library (ss_100C_1v60) and 9.66 and 0.16 ns with the fast one (ff_n40C_1v95). That whole `.ci/run` on a clean clone, with `make system` run first beside the tests, took 44 minutes (2640 s) on 8 cores, against the 30-minute aim; the sign-off of `signoff/lna.toml` alone took 2522 s, with testmode (14 runs, 7794 core-seconds) and system (4 runs of up to 990 s) the largest.

The datasheet (`doc/datasheet.md`) gives every row with the extracted, schematic and model figures side by side, the main curves, the trim and test-mode procedures, the model's parameters and records (trim-code sweep and two-tone IIP3), the Touchstone files and the corner crossings.

## Pins

| pin | kind | use |
|---|---|---|
| rf_in | RF in | 50 ohm port and pad, AC-coupled by C01 |
| res1, res2 | RF | resonator nodes, each to an off-chip shunt coil (L1, L2) |
| src | RF | source of M1, to the off-chip degeneration inductor Ls |
| mix | RF out | AC-coupled output into the switch-pair sources |
| vdd | supply | 1.62 to 1.98 V |
| vss_rf | ground | returns of the match capacitors, pad ESD and M1's bulk; tied to vss inside stage 2 by 1 pF and 100 ohm, with no DC path |
| vss | ground | stage 2, bias, comparator, detector and logic |
| ibias | analog in | reference current of the datasheet's Operating conditions; off while en is low, when the macro clamps ibias to vss |
| trim_clk | digital in | trim clock, 1 to 10 MHz; stopped by the chip while en is low |
| rst_n | digital in | active-low reset; code 10000 after reset |
| trim_start | digital in | a rising edge, held two clocks, starts a search |
| en | digital in | high powers the analog core; low turns every branch off while the controller keeps the code |
| test_en | digital in | high turns the detector on; ignored while en is low |
| trim_code[4:0], trim_done | digital out | result of the last search |
| det, det_in, det_ref | analog out | amplified mix and pad readings and the idle follower; held at vss when test_en is low |

The board coils are L1 = 2.70 nH, L2 = 2.57 nH and Ls = 0.90 nH at Q = 30, written by `sizing/match.py` into `benches/fixtures/coils.inc`.

## Test mode

With test_en high the tester reads det - det_ref and det_in - det_ref with the CW source off and then at -30 dBm, and takes the two changes. Each follower feeds an amplifier of gain 41 set by unit resistors, so the changes are several millivolts and a 0.1 mV meter reads them. The gain is 10 log10 of the ratio of the det change to the det_in change plus the offset in `benches/testmode_calibration.txt`, which `make calibrate` writes from one testmode run at tt and `make test` makes again and compares. The detector's own flicker noise is not small against the changes, so the tester averages 130 off/on pairs of 1 ms readings with one meter, 0.78 s in all, starting 20 us after test_en rises. The testmode bench rounds every reading to 0.1 mV, reads in two windows after at least five time constants, and weighs `.noise` spectra of both differences with that procedure (`rf/meter.py`) to print the read's systematic error plus 3 sigma, held at 2 dB by the row `test_read` (datasheet, Test mode).

## Power-down

With en low the bias block cuts the reference diode from ibias and clamps ibias to vss, pulls vbn and vcas to vss and vbp to vdd, and opens a standard-Vt pfet header above stage 2's M4, which alone would leak about 10 uA at ff and 105 C. The controller keeps trim_code and trim_done; en low ends a search at once, as a reset would, and trim_start is ignored. After en rises the gain is back within 0.5 dB with the code held. The power bench (`signoff/power.toml`, kind models, with the four corners and ff at 105 C at 1.62 and 1.98 V) takes the off current as the mean from 89 to 99 us after en falls, adds the controller's leakage from the kit's Liberty files, and times the wake with -30 dBm bursts.

## Running it

The project needs `signoff` (the machine's sign-off command), ngspice 45 with XSPICE d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts with the sky130hd platform, the sky130A kit under `PDK_ROOT`, and the Python packages in `requirements.txt`. Only a last line `SIGNOFF PASS` from `signoff run` is a sign-off.

On a fresh machine, the whole macro with its controller at the typical corner (operating-point search, then reset, trim search at 10 MHz and -30 dBm at 2.45 GHz in d_cosim), printing its figures:

    make system

The tests, which build everything from source (tables, match, DAC array, input steps, the drawn cells with `make layout`), run the Python tests and `signoff run` on every configuration in `signoff/` side by side, then remake the test-mode calibration from the sign-off's own tt testmode run and compare it with the committed table, and print `signoff/pending`:

    make test

The `model` bench builds the Verilog-A model from runs of each block alone at the corner's trimmed bias (lna_match's admittances, lna_cascode's admittances and noise at every code's va, lna_stage2 into the mixer with its compression, the DAC into the replica), runs the assembled model, and prints its gain at 2.45 GHz against the macro's ac gain for the row `model_agreement`, with its other figures beside the transistors'. Nothing in the model is solved against the macro's gain (`doc/notes/model-block-built.md`). A card fitted to the whole macro is written beside it for receiver teams and named as fitted.

Records and results for a receiver team read the folder of a finished sign-off run (`RUN`, by default `build/signoff/lna`):

| command | what it writes |
|---|---|
| `make model-trim` | gain and core current against code 0 to 31, model and transistors, at every corner (`build/records/trim_<corner>.csv`) |
| `make model-iip3 RECORD_JOBS=4` | two-tone products and IIP3 of the model at every corner (`build/records/iip3_<corner>.csv`), about 10 minutes a corner |
| `make records` | both records |
| `make touchstone` | S-parameters of the extracted macro at every corner (`build/touchstone/lna_<corner>.s2p`) |
| `make model-table` | the model parameters at every corner, as a Markdown table |
| `make transistor-iip3` | two tones on the extracted macro at tt (`build/records`), about 15 minutes |
| `make bond-sweep RECORD_JOBS=2` | the ac and noise rows at every corner with 0.5 to 1.0 nH on the three bond wires |
| `make match-table` | the match's drawn and extracted capacitances against its J-parameter targets |
| `make figures` | the datasheet's curves (`doc/datasheet/*.png`) from the run, the records and the power run (`build/signoff/power`) |

The drawn cells each have a configuration of kind analog (`signoff/lna_match.toml`, `lna_cascode.toml`, `lna_stage2.toml`, `trim_dac.toml`, `trim_replica.toml`) with Magic and KLayout DRC, netgen LVS and one row on the block alone. `signoff/power.toml` holds the power-down rows at their own corners, so that no other row runs at ff and 105 C.

## Layout of the repository

| folder | contents |
|---|---|
| circuit | one subcircuit a file; `lna_core` wires the analog blocks and `lna_top` adds the controller |
| sizing | gm/ID and fT tables (`gmid.py`) and the match synthesis (`match.py`) |
| benches | ngspice decks, their post-processing and the board, mixer and tester fixtures |
| rf | S-parameter, mu, noise-figure and compression measurement on scikit-rf |
| rtl, flow | the trim controller and its OpenROAD flow script |
| model | the Verilog-A model of the macro (`lna.va`, compiled by OpenVAF with `make model`) and its fit to the transistor runs (`fit.py`) |
| layout | the gdstk script of the drawn core and the PNG writer; `doc/layout` holds the pictures |
| tests | Python tests with their decks in `tests/cases`, the controller's bench in `tests/sar`, planted faults in `tests/faults` |
| doc | the datasheet with its curves and table printer, the design review table and notes on each design failure met |
