# Model: gain and core current against the trim code

The model bench runs the gain at 2.45 GHz and the core current (M1's source current through Ls, as the trim bench reads it) at every code from 0 to 31 on the extracted core, and writes them to `model_codes.txt` in its run folder. The first model scaled M1's gm as (code + 8)^a. Fitted over the whole sweep, that law missed the transistors by 0.59, 9.3, 0.64 and 0.46 dB at tt, ss_hot, ss_cold and ff_cold (model bench, extracted core, the old law fitted to the 32-code sweep). At ss_hot the gain peaks at code 12 and falls 9.5 dB by code 31, which no power law can follow.

## Cause

At ss_hot R_L reads 212 ohm and out1 falls from 1.26 V at code 0 to 0.29 V at code 31 (an op at every code, extracted core). The cascode's Vds falls from 0.79 to 0.10 V, and the gain turns over at code 12, where it is 0.41 V. Above code 22 M1's own Vds falls under 0.3 V as well, and the core current sags, 10 % below its trend at code 31. At the other corners out1 keeps its headroom up to code 25 or more, and the gain only flattens at the top codes.

## Laws that failed

Each was fitted to the four sweeps with the model's own equations (`model/fit.py`):

- A stack current of I_sat tanh((out1 - v_floor) / v_sat), with gm scaled by the same tanh and the output conductance at out1 taken as its derivative, missed ss_hot by 1.1 dB and 7.8 % of current. One knee cannot place both the gain's turn at code 12 and the current's sag ten codes later.
- A shunt conductance at out1 growing with the headroom lost under a knee missed ss_hot by 0.34 to 0.48 dB, too steep just past the knee and too flat at the top codes.
- A gm that falls with the lost headroom followed ss_hot within 0.18 dB, but only with M1's gm falling from 104 to 15 mS by code 31. The model's input resistance is gm Ls / Cgs, so its match would move, while the transistors' match does not.

## Fix

The model now keeps M1's gm, and with it the match, and lets the cascode pass only part of M1's signal current on to out1; the rest is lost at the cascode's source. out1's level is vdd less rl times the saturated core current. Below `cascode_knee` the lost headroom h (a softplus of width `knee_width`) sets the passed part to 1 / (1 + (h / pass_voltage)^pass_exponent), and below `m1_knee` the core current sags as 1 / (1 + (h / sag_voltage)^2). The saturated current follows (code + 8)^current_exponent and M1's gm follows the core current to the power `gm_exponent`. The model draws the core current from its `vdd` pin, and out1's level follows the voltage on that pin.

The law was first fitted to the macro's 32 gains and currents (`fit_code`), which is still how the card fitted to the whole macro (`lna_fitted.mod`) gets it. The block-built card fits it to the blocks instead: the DAC and replica give va at each code, and lna_cascode at that va gives the core current, M1's gm and the transconductance that reaches out1 (`model/blocks.py`, `fit_code_law`). The part lost at the cascode node grows as gm falls, so alpha scales as gm^-alpha_exponent beside the knee. The even codes and the trimmed one are fitted and the odd codes are held out; their worst errors are printed by the model bench and checked by `make model-trim` against 0.3 dB and 3 % (`doc/notes/model-block-built.md`).

These errors were those of the first law, fitted to the macro's sweep of every code:

| corner | gain against code, worst error (dB) | core current against code, worst error (%) |
|---|---|---|
| tt | 0.048 | 0.044 |
| ss_hot | 0.116 | 0.169 |
| ss_cold | 0.030 | 0.019 |
| ff_cold | 0.031 | 0.175 |

The figures are the model bench's `code_gain_error_db` and `code_current_error_pct` over codes 0 to 31, compiled model in ngspice against the extracted core (`signoff sim signoff/lna.toml model --corner CORNER --samples 0` at 6f440e4). `make model-trim` writes both curves of every corner to `build/records/trim_CORNER.csv`.

## OpenVAF and the supply contribution

With `I(vdd, gnd) <+ core` placed first in the analog block, the compiled model lost 7 dB of gain at 2.45 GHz and its S11 rose from 0.1 to 0.6, while the same equations in Python gave the transistors' figures. A constant current in the same place did the same, and a resistive term did not. Placed last, the contribution leaves the compiled model within 2e-7 of the Python equations. `tests/test_model_fit.py` checks the compiled model's gain, S11, noise and supply current against the equations at two codes under the knees.
