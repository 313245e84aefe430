# sucrose-lna: 2.45 GHz LNA macro on SKY130

sucrose-lna is a low-noise amplifier hard macro for a Bluetooth Low Energy and 802.15.4 receiver on SKY130. It takes a single-ended 50 ohm pad at 2.4 GHz and drives the sources of the mixer's nfet_01v8 switch pair. A two-resonator band-pass match built with capacitive admittance inverters sets the band and the input impedance. An inductively degenerated nfet_01v8 cascode with a res_generic_po load gives most of the gain, and an inductor-free common-source stage drives the mixer. A five-bit constant-gm trim holds the first stage's gm against process, supply, temperature and resistor spread, and a test mode turns the pad and mix amplitudes into DC voltages for a tester with a CW source and a DC meter.

The circuit is hand-written SPICE on the sky130 kit under `PDK_ROOT`. The core is not drawn yet, so every figure below comes from the schematic with estimated wire loads.

## Block diagram

```
              L1 off-chip   L2 off-chip
                  |             |
 rf_in --C01--+- res1 --C12--+- res2 --C23--+-- g1                 vdd       vdd
              |              |              |                       |         |
             Cr1            Cr2          M1 (nfet_01v8)   vcas--M2 cascode   R_L    M4 pfet load
          (vss_rf)       (vss_rf)           |                       |         |      |
                                           src -- Ls off-chip      out1 --Cc--+-- M3 CS (degenerated) --+--Co-- mix --> switch-pair sources
                                                                              +-------Rf----------------+
 ibias --> bias --> trim_dac(code) --+--> M_A diode (4 fingers of M1) --va--R_B--> g1
                                     +--> M_B diode (16 x M_A) over R_S
                     va, vb --> comparator --> cmp
 trim_clk, rst_n, trim_start, cmp --> sar_trim (SystemVerilog) --> trim_code[4:0], trim_done
 test_en --> detector: pad follower (rf_in), mix follower (behind a MIM divider), idle follower --> det_in, det, det_ref
```

## Results

Every figure is from `signoff run signoff/lna.toml` (schematic with estimated wire loads, no extraction). The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, high R and C), ss_cold (1.62 V, -40 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). Mismatch rows are 10 fixed-seed samples at tt.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S11, worst from 2.2 to 2.7 GHz (dB) | at most -8 (stretch -10 at tt) | -14.4 | -12.5 | -11.9 | -11.9 |
| voltage gain, pad to mix, 2.45 GHz (dB) | at least 13 | 22.2 | 22.5 | 23.0 | 21.0 |
| voltage gain at 2.2 and 2.7 GHz, worse (dB) | at least 10 | 20.9 | 21.1 | 21.6 | 20.0 |
| NF at 2.45 GHz (dB) | at most 5.0 (stretch 4.0 at tt) | 3.59 | 4.56 | 3.21 | 2.99 |
| input 1 dB compression (dBm) | at least -22 | -15.2 | -19.5 | -19.0 | -13.2 |
| mu, 0.1 to 10 GHz, 50 ohm ports | above 1 | 1.30 | 1.26 | 1.29 | 1.38 |
| test-mode gain error (dB) | at most 2 | 0.14 | 0.09 | 0.68 | 0.98 |
| supply current (mA) | at most 12 | 7.98 | | | |
| whole macro with the controller, gain (dB) | at least 15 at tt, 13 elsewhere | 22.2 | 22.4 | 23.1 | 21.1 |

The p1db bench also prints the peak swings at -22 dBm: 35 to 36 mV at g1, 138 to 150 mV at out1 and 303 to 350 mV at mix over the four corners.

A part keeps its code when its temperature changes. The held benches trim at the corner's temperature and then run at the other end of the range (-40 C after a warm trim, 105 C after a cold one). These are rows of the project's own configuration.

| row, code held | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S11 (dB) | at most -8 | -13.9 | -12.1 | -12.1 | -11.4 |
| gain at 2.45 GHz (dB) | at least 13 | 21.9 | 23.2 | 22.5 | 21.9 |
| gain at 2.2 and 2.7 GHz (dB) | at least 10 | 20.7 | 21.9 | 21.0 | 20.6 |
| NF (dB) | at most 5.0 | 2.98 | 3.07 | 4.72 | 4.33 |
| input 1 dB compression (dBm) | at least -22 | -14.6 | -19.3 | -19.2 | -13.7 |

| row over mismatch at tt, 10 samples | limit | worst |
|---|---|---|
| voltage gain at 2.45 GHz (dB) | at least 13 | 21.8 |
| test-mode gain error (dB) | at most 2 | 1.76 |
| first-stage current after trim, all corners (mA) | reported | 1.87 to 4.50 |
| first-stage current at mid code, all corners (mA) | reported | 2.52 to 4.50 |

The trim controller's self-checking bench ends with 0 failures and 0 unknown outputs, and its OpenROAD flow on sky130hd routes with 0 violations, with setup and hold slack of 9.26 and 0.64 ns at the slow corner and 9.77 and 0.16 ns at the fast one. The Verilog-A model, the drawn core and its extraction are not built yet, and `signoff/pending` lists them.

## Pins

| pin | kind | use |
|---|---|---|
| rf_in | RF in | 50 ohm port and pad, AC-coupled by C01 |
| res1, res2 | RF | resonator nodes, each to an off-chip shunt coil (L1, L2) |
| src | RF | source of M1, to the off-chip degeneration inductor Ls |
| mix | RF out | AC-coupled output into the switch-pair sources |
| vdd | supply | 1.62 to 1.98 V |
| vss_rf | ground | returns of the match capacitors, pad ESD and M1's bulk |
| vss | ground | stage 2, bias, comparator, detector and logic |
| ibias | analog in | 20 uA reference current |
| trim_clk | digital in | trim clock, 1 to 10 MHz |
| rst_n | digital in | active-low reset; code 10000 after reset |
| trim_start | digital in | a rising edge, held two clocks, starts a search |
| test_en | digital in | high turns the detector on |
| trim_code[4:0], trim_done | digital out | result of the last search |
| det, det_in, det_ref | analog out | mix, pad and idle followers; held at vss when test_en is low |

The board coils are L1 = 2.70 nH, L2 = 2.57 nH and Ls = 0.90 nH at Q = 30, written by `sizing/match.py` into `benches/fixtures/coils.inc`.

## Test mode

With test_en high the tester reads det - det_ref and det_in - det_ref with the CW source off and then at -30 dBm, and takes the two changes. The gain is 10 log10 of the ratio of the det change to the det_in change plus an offset from `benches/testmode_calibration.txt`, which `make calibrate` writes from one testmode run at tt. The changes are 0.06 to 0.35 mV, so the meter must resolve 10 uV on a differential reading, and the bench rounds every reading to 10 uV. The detector returns on vss_rf, because stage 2's signal current bounces vss by about as much as the pad swings.

## Running it

The project needs `signoff` (the machine's sign-off command), ngspice 45 with XSPICE d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts with the sky130hd platform, the sky130A kit under `PDK_ROOT`, and the Python packages in `requirements.txt`. Only a last line `SIGNOFF PASS` from `signoff run` is a sign-off.

On a fresh machine, the whole macro with its controller at the typical corner (operating-point search, then reset, trim search at 10 MHz and -30 dBm at 2.45 GHz in d_cosim), printing its figures:

    make system

The tests, which build everything from source, run the Python tests and `signoff run` on every configuration in `signoff/`, and print `signoff/pending`:

    make test

## Layout of the repository

| folder | contents |
|---|---|
| circuit | one subcircuit a file; `lna_core` wires the analog blocks and `lna_top` adds the controller |
| sizing | gm/ID and fT tables (`gmid.py`) and the match synthesis (`match.py`) |
| benches | ngspice decks, their post-processing and the board, mixer and tester fixtures |
| rf | S-parameter, mu, noise-figure and compression measurement on scikit-rf |
| rtl, flow | the trim controller and its OpenROAD flow script |
| tests | Python tests with their decks in `tests/cases`, the controller's bench in `tests/sar`, planted faults in `tests/faults` |
| doc | the design review table and notes on each design failure met |
