# Verilog-A model: charges inside ddt()

The first version of `model/lna.va` wrote each capacitor as `c * ddt(V(a, b))`. Compiled by OpenVAF and run in ngspice, its gain came out about 15 dB above the same equations evaluated in Python: the branch of Co took the time derivative of the Cgs voltage. Every charge and flux is now written inside `ddt()` (`ddt(c * V(a, b))`, `ddt(l * I(branch))`), and `tests/test_model_fit.py` runs the compiled OSDI against the Python equations of `model/fit.py` and fails beyond 0.1 %.

## What the model does not follow

- The first model was fitted to the whole macro, with stage 2's g2 solved so that its gain at 2.45 GHz equalled the transistors'. The model is now built from runs of each block alone (`doc/notes/model-block-built.md`), and the macro-fitted card is only kept beside it as `lna_fitted.mod`.
- The first stage's charge, delays and body effect are taken at 2.45 GHz and held across the band, so the band edges are where the model departs most from the transistors (about 1 dB of edge gain at tt).
