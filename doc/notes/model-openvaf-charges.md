# Verilog-A model: charges inside ddt()

The first version of `model/lna.va` wrote each capacitor as `c * ddt(V(a, b))`. Compiled by OpenVAF and run in ngspice, its gain came out about 15 dB above the same equations evaluated in Python: the branch of Co took the time derivative of the Cgs voltage. Every charge and flux is now written inside `ddt()` (`ddt(c * V(a, b))`, `ddt(l * I(branch))`), and `tests/test_model_fit.py` runs the compiled OSDI against the Python equations of `model/fit.py` and fails beyond 0.1 %.

## What the model does not follow

- The fit makes the model's gain at 2.45 GHz equal to the transistors' (stage 2's transconductance is solved for it), so `model_agreement` checks that the compiled model, the fit and the load agree, not a prediction. The figures away from that point are the test: band edges, S11, NF and its slope, and IP1dB.
- The gain and core current against the trim code are fitted to the sweep of every code (`doc/notes/model-code-law.md`), so their worst errors (0.116 dB and 0.17 %, at ss_hot) check the law's shape, not a prediction. Where the stack keeps its headroom the knee parameters carry no meaning.
- The out1 pole fits near 1.3 to 1.5 GHz, inside the band, where the plan put it above 6 GHz; the transistor data agree (out1 lags its drive by 58 to 77 degrees across the band).
