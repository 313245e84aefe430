# Verilog-A model: charges inside ddt()

The first version of `model/lna.va` wrote each capacitor as `c * ddt(V(a, b))`. Compiled by OpenVAF and run in ngspice, its gain came out about 15 dB above the same equations evaluated in Python: the branch of Co took the time derivative of the Cgs voltage. Every charge and flux is now written inside `ddt()` (`ddt(c * V(a, b))`, `ddt(l * I(branch))`), and `tests/test_model_fit.py` runs the compiled OSDI against the Python equations of `model/fit.py` and fails beyond 0.1 %.

## What the model does not follow

- The fit makes the model's gain at 2.45 GHz equal to the transistors' (stage 2's transconductance is solved for it), so `model_agreement` checks that the compiled model, the fit and the load agree, not a prediction. The figures away from that point are the test: band edges, S11, NF and its slope, IP1dB and the gain against code.
- At ss_hot the macro's gain falls as the code rises (the cascode runs out of headroom), which a power law of gm in the current cannot follow: the fit stops the exponent at 0, and the bench prints `code_gain_error_db` = 2.0 dB at ss_hot on the extracted core (`signoff sim signoff/lna.toml model --corner ss_hot`). At tt, ss_cold and ff_cold it is 0.026, 0.031 and 0.008 dB on the extracted core (whole `.ci/run` of 2226d37).
- The out1 pole fits near 1.3 to 1.5 GHz, inside the band, where the plan put it above 6 GHz; the transistor data agree (out1 lags its drive by 58 to 77 degrees across the band).
