# Power-down with en

With en low every analog branch of the macro is off and the controller keeps its code, so the receiver can sleep between packets and wake without a new search. We take the off current from a transient after the core has discharged and the wake from the gain at 2.45 GHz, in `benches/power.sp`, under `signoff/power.toml`.

## Circuit

The bias block makes every enable of the core from en:

| signal | made from | drives |
|---|---|---|
| sleep | en, inverted | ibias clamp, vbn and vcas pull-downs, stage 2's header and the bias block's replica headers |
| awake | sleep, inverted | switch between ibias and the reference diode |
| en (direct) | pin | vbp pull-up to vdd |
| det_en | en and test_en | the detector's test_en input |

With en low the diode is cut from ibias and ibias is clamped to vss, vbn and vcas go to vss and vbp to vdd. The DAC, M1 (through va), M2, M3 and M4 then carry only leakage, and the controller holds cmp_en low, so the comparator is off too. The diode switch is driven from awake so that the clamp closes before the diode is cut (`ibias-spike-at-power-down.md`).

M4 (400 um of lvt pfet) alone leaks about 10 uA when off at ff, 105 C. It now sits under a 480 um standard-Vt pfet header (four rows of 30 fingers of 4 um over M4's rows, drains on s4, gate on the new `sleep` port of lna_stage2). In series the two leak 0.6 uA there. The header drops 23 to 35 mV at 4 mA over the corners, so each pfet load unit on vbp in the bias block (the diode and the vcas load) has a header of 2.4 um, 1/200 of it, and the mirror ratio holds. vbp at tt moved from 0.975 to 0.939 V.

The controller gets an en input. en low clears a two-flop flag asynchronously; on the next clock the search ends as a reset would, but trim_code and trim_done are kept. cmp_en is low while the flag is clear, and a trim_start edge counts only once trim_start has been seen low with en high. The chip stops trim_clk while en is low.

## Bench

The bench runs the macro on its board from a trim search at the operating point, with the code held on the tester pins.

- en falls at 1 us and rises at 100 us, with 10 ns edges. The bench reference (20 uA with 1 Mohm) follows en with a 20 ns linear edge.
- The off current is the mean of the vdd supply and the reference from 90 to 100 us. The currents of every tester pin and V(ibias) are printed beside it, and the change from the 10 us before as `core_off_drift_ua`.
- The controller's leakage is added by the post script. It maps `rtl/sar_trim.sv` to sky130_fd_sc_hd with Yosys (71 cells) and sums `cell_leakage_power` from the library of the same process with the nearest temperature and then voltage (for example `sky130_fd_sc_hd__ff_100C_1v65.lib` at ff, 105 C, 1.62 V). The figure is taken at the library's voltage.
- After en rises, 4.5 ns bursts of -30 dBm at 2.45 GHz come every 100 ns for 1.6 us and every 400 ns to 3.2 us. The wake time is the end of the first burst after which every gain stays within 0.5 dB of the settled gain (the mean of the last two bursts).
- The mix DC step is the largest move of mix from its value before each en edge, within 3 us and outside the bursts.

## Results

`signoff run signoff/power.toml -j 2`, extracted core (the five drawn cells) with the bias, comparator and detector as schematics:

| corner | code | core off current (uA) | controller (uA) | off current (uA) | wake (us) | mix step at fall, rise (mV) |
|---|---|---|---|---|---|---|
| tt | 16 | 0.012 | 0.0002 | 0.013 | 0.81 | -798, +545 |
| ss_hot | 16 | 0.082 | 0.353 | 0.435 | 1.31 | -819, +558 |
| ss_cold | 11 | 0.005 | 0.0000 | 0.005 | 1.01 | -841, +538 |
| ff_cold | 15 | 0.008 | 0.0003 | 0.008 | 0.61 | -763, +439 |
| ff, 105 C, 1.62 V | 24 | 2.553 | 0.377 | 2.929 | 0.61 | -734, +263 |
| ff, 105 C, 1.98 V | 23 | 4.375 | 0.547 | 4.923 | 0.61 | -750, +262 |

The rows are an off current of at most 1 uA at tt and 10 uA at every corner, and a wake of at most 2 us at the four corners of the specification, with 1 us at tt as a stretch row. All are met. The core off current is still falling at 100 us (by 7 % over the last 10 us at tt, under 0.1 % at the hot fast corners), so the figures are upper bounds for a longer sleep. V(ibias) stays within 0.01 uV of vss while en is low, the reference carries 2 fA, and every tester pin under 0.01 nA.

With `-j 2` and other runs sharing the machine each corner took 3.5 to 4.2 minutes on the extracted core (12 minutes for the six), and 45 s at tt on the schematic alone, against a budget of about 60 s. The time goes into the 20 bursts.

## Open points

- The mix DC step is large. At en fall d3 drops by about 0.8 V and Co carries the step onto mix, which goes about 0.3 V below ground for some 100 ns, and at en rise it overshoots by 0.26 to 0.56 V. It recovers through the mixer's IF bias (about 220 ns) and sets the slow tail of the wake at ss_hot. No row holds it yet.
- va decays in subthreshold while en is low (0.50 V after 1 us, 0.29 V after 100 us at tt), because the DAC's reference pfets turn off slowly. The longer the part sleeps, the further M1's gate has to charge at wake: after 6 us off the wake at tt was 0.60 us on the schematic, after 100 us 0.70 us. A fixed-time switch across part of R_B, outside the drawn cells, is the remedy if a longer sleep needs it.
- The redrawn stage 2 is 33 um taller. On the extracted core at tt, S11 moved from -19.20 to -18.05 dB and the gain from 17.81 to 17.89 dB; at ss_cold S11 moved from -15.39 to -14.38 dB. The schematic's S11 moved by 0.04 dB, so the change comes from the drawing, most likely the larger nwell on vdd against the bond-wire network.
