# Model: built from the blocks alone

The first model fitted every parameter to the whole macro and solved stage 2's g2 so that the model's centre gain equalled the macro's. `model_agreement` could not fail that way: with Co at 10 fF the error stayed at 0.006 dB, because g2 fell 70 times while co still read 10.19 pF (review D1). The model bench now builds the card `lna_blocks.mod` from runs of each block alone at the corner's trimmed bias and compares the assembled model with the macro's ac gain at 2.45 GHz. Nothing is solved against the macro's gain.

## Where each parameter comes from

The macro's own run (`model_transistor.sp`) does the trim search on its DC operating point and prints va, vbn, vcas, vbp, the supply and the core current after it. That sets the bias of the block runs, not a gain.

| block run | deck | parameters |
|---|---|---|
| lna_match alone, each of its four ports driven in turn | `benches/model_blocks/match.sp` | c01, c12, c23, and its shunts on rf_in, res1, res2 and g1 (the last added to cg) |
| lna_cascode alone with va, vcas and the supply of the trim, three ports (g1, src, out1) driven in turn through 1 F | `benches/model_blocks/cascode.sp` | cgs, ggs, gm, gm_delay, gmb, csrc, cgd, alpha, out1_delay, rl, cl, cg; cdd and rdd from vdd driven with every port shorted; noise_drain from the noise current into out1 less R_L's |
| trim_dac into trim_replica, vbn of the trim, every code | `benches/model_blocks/trim.sp` | va at each code |
| lna_cascode at each code's va | the same deck | core current, gm and the transconductance reaching out1 at each code, for the code law |
| lna_stage2 alone with vbp of the trim, out1 driven through R_L, into the mixer fixture | `benches/model_blocks/stage2.sp` | g2, rout, cout, co, cmix from the mix and d3 voltages of the gain run and of a run that drives mix with the mixer removed; gin2 and its capacitance (added to cl) on out1; vlim from eight drive steps into the mixer's impedance at 2.45 GHz as a linear RC; stage 2's own noise, the mixer's taken out, in noise_voltage |
| board fixture | `benches/fixtures/board.sp`, `coils.inc` | L1, L2, Ls and their loss at Q = 30 (r1, r2, noise_current from r2), the four 150 fF pads, the vss_rf and vdd bond wires (lrf, ldd) |

R_B (20 kohm) and the DAC's base of 8 LSB are drawn values. The code law (core current, gm and the part reaching out1 against code) is fitted on the even codes and the trimmed one; the odd codes are held out and their worst errors are printed (`code_law_held_out_db`, `code_law_held_out_current_pct`) and checked again by `make model-trim` against 0.3 dB and 3 %.

The card fitted to the whole macro stays, written beside it as `lna_fitted.mod` (model `lna_fitted`) for receiver teams that want the macro's figures exactly at the trimmed code. It is not compared with anything.

## What the structure needed

The first block-built card missed the macro's gain by 2.2 dB at tt and its S11 at the band edges by 8 dB. Each step below was found by comparing the card's own nodal equations with the macro's node voltages (pad, res2, out1, mix) and the block's admittances with the model's, and was checked by the model bench at tt on the extracted core.

- M1's channel charge: the cascode block reads Cgs as 1.12 pF, with 1.7 mS of loss, and its source current lags its gate by 9 ps. M1's bulk on vss_rf gives 15 mS of body transconductance at src. The model has `ggs`, `gmb` and a first-order `gm_delay` on the channel current.
- The cascode node: 94 % of M1's current reaches out1 at code 16, 23 ps late. The part lost there grows as gm falls (15 % at code 2), so alpha is taken at the trimmed code and scaled as gm^-alpha_exponent; with alpha fixed from the lowest code, the held-out codes missed by 1.45 dB.
- Stage 2's load on out1 (0.9 mS with its capacitance) and mix's own shunt (Co's bottom plate, `cmix`). A fit of rout, cout and Co to the output impedance over the band cannot tell cout from Co, and read 2.8 pF for Co; reading d3 as well parts them exactly at 2.45 GHz (Co 10.72 pF extracted).
- M1's channel noise enters between src and out1 (`noise_drain`), where the input loop shapes it. Put at out1 with R_L and stage 2, it gave an NF of 5.0 dB against the macro's 3.1.
- vss_rf's return: the pads, the resonator capacitors and M1's bulk return through the 0.5 nH vss_rf bond wire, and in parallel through the 10.6 pF and 8 ohm vdd decoupling and the vdd bond wire. With the bond wire alone the model's worst S11 at the band edges was -11.1 dB against the macro's -19.2; with the decoupling path it is -18.6.

We also tried R_L returning on the chip's vdd node (behind the vdd bond wire) in place of gnd, which is how it is drawn. The out1 current then bounced vss_rf through the decoupling too strongly: the gain error at tt went to 0.67 dB (model above the macro) and the worst S11 at the edges to -12.6 dB. The macro's vdd carries the other blocks' decoupling as well, which the model leaves out, so R_L stays on gnd.

The runs at tt, step by step (gain error in dB): first card 2.17, with the OpenVAF branches named 0.81, with Cgs loss, body effect and delays 0.61, with alpha against gm 0.65, with the decoupling path 0.50.

## OpenVAF and parallel branches

Written as `I(res1, rfgnd) <+ ddt(c1 * V(res1, rfgnd))` beside `I(res1, gnd) <+ V(res1, gnd) / r1` and the coil's voltage branch on (res1, gnd), the compiled model's pad voltage was 0.663 against 0.594 from the same equations in Python, and its gain 1.4 dB low. Named branches for the shunts on vss_rf and the coil losses fixed it. M1's two channel currents went the other way: named, on the pairs (out1, src) and (gnd, src) that the degeneration coil shares, they gave 26 dB too much; unnamed they agree. `tests/test_model_fit.py` runs the compiled model against the equations with every new element non-zero and fails beyond 0.1 %.

## Agreement

| corner | code | gain, macro / model (dB) | gain_error_db | edge gain error (dB) | S11 at the edges, macro / model (dB) | NF, macro / model (dB) | IP1dB, macro / model (dBm) | code law held out (dB, %) |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 17.80 / 17.32 | 0.48 | 1.03 | -19.2 / -18.7 | 3.10 / 3.32 | -19.4 / -19.5 | 0.028, 1.57 |
| ss_hot | 15 | 18.17 / 17.57 | 0.60 | 1.41 | -17.3 / -16.2 | 4.01 / 4.33 | -20.7 / -18.9 | 0.143, 2.01 |
| ss_cold | 11 | 18.71 / 17.97 | 0.75 | 1.49 | -15.4 / -15.4 | 2.78 / 3.08 | -20.3 / -19.9 | 0.036, 2.13 |
| ff_cold | 15 | 17.42 / 16.64 | 0.78 | 1.35 | -17.1 / -22.2 | 2.43 / 2.55 | -19.5 / -19.4 | 0.025, 1.68 |

Model bench, extracted core: `signoff sim signoff/lna.toml model -j 1 --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/model-corners`. The bench took 138, 135, 130 and 170 s at tt, ss_hot, ss_cold and ff_cold, one corner at a time on a machine shared with other runs; of that the four block runs take about 12 s and the macro's ac, noise, code sweep and compression the rest. A lone tt run took 146 to 204 s. The bench no longer runs the model again to tune vlim.

The model's gain lies 0.48 to 0.78 dB under the macro's at every corner. At tt the shortfall sits in the match: pad to res2 is 3.3 dB in the model and 4.0 dB in the macro, while res2 to out1 and out1 to mix agree within 0.2 dB. The blocks' admittances are reproduced exactly at 2.45 GHz, so what is left is in what joins them in the macro (vss_rf and vdd with the other blocks' decoupling, the detector's 28 fF on rf_in, vcas not an ideal ground).

Gain against code is not followed as well as the law's held-out figures suggest: the card holds Cgs, its loss, the delays and out1's capacitance at the trimmed bias, so at code 0 the model lies 1.7 to 4.1 dB under the macro (`make model-trim`), and at ss_hot above code 20 it falls 2 to 3 dB less than the macro.

## The row can fail

`tests/test_model_agreement.py` takes the card of the tt run above (`tests/cases/card_blocks_tt.mod`, written by `python3 benches/model.py --case RUN_FOLDER CARD`, whose first line says so) and compares its gain with the macro's at tt. Against the macro as drawn it is within 1 dB; against the macro with Co at 10 fF (-6.35 dB, from `signoff sim signoff/lna.toml ac --corner tt --samples 0` on a copy with `tests/faults/co_10ff.patch` applied, recorded in `tests/cases/co_10ff_macro_tt.txt`) the error is 23.7 dB (the card gives 17.33 dB). With the patch, stage 2's block run sees the 10 fF itself, so the model's own gain falls as well and `co_10ff_model_gain` still fails `model_gain`. On such a copy, `signoff sim signoff/lna.toml model --corner tt --samples 0` read Co as 12.2 fF from stage 2's run and printed `model_gain_db` -6.11 against the macro's -6.35 dB (`gain_error_db` 0.24), so `model_gain` failed, as the fault expects.
