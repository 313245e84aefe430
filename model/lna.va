`include "constants.vams"
`include "disciplines.vams"

module lna(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical res1, res2, gate, src, out1, drain;

    // INPUT MATCH
    parameter real cin = 150e-15 from [0:inf);      // pad and ESD capacitance
    parameter real c01 = 1.32e-12 from (0:inf);     // input inverter
    parameter real l1 = 2.70e-9 from (0:inf);       // board coil L1
    parameter real c1 = 0.37e-12 from [0:inf);
    parameter real r1 = 1247 from (0:inf);          // loss of L1 at Q = 30, thermal noise
    parameter real c12 = 0.62e-12 from (0:inf);     // coupling inverter
    parameter real l2 = 2.575e-9 from (0:inf);      // board coil L2
    parameter real c2 = 0.21e-12 from [0:inf);
    parameter real r2 = 1.2e3 from (0:inf);         // loss of L2 and the match, noiseless
    parameter real c23 = 8.32e-12 from (0:inf);     // output inverter, in series with Cgs
    parameter real rb = 20e3 from (0:inf);          // gate bias resistor, noiseless

    // FIRST STAGE AND TRIM
    parameter real cgs = 0.66e-12 from (0:inf);
    parameter real ls = 0.9e-9 from (0:inf);        // board degeneration coil
    parameter real gm = 64e-3 from (0:inf);         // at code 16
    parameter integer code = 16 from [0:31];
    parameter real base_units = 8 from [0:inf);     // DAC base leg, in LSB
    parameter real gm_exponent = 0.7 from [0:2];    // gm grows as current^gm_exponent
    parameter real rl = 170 from (0:inf);           // load R_L on out1
    parameter real cl = 0.2e-12 from [0:inf);       // out1 pole, near 1.5 GHz

    // STAGE 2 AND OUTPUT
    parameter real g2 = 40e-3 from (0:inf);
    parameter real vlim = 0.2 from (0:inf);         // out1 swing where stage 2 saturates
    parameter real rout = 60 from (0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real co = 10.19e-12 from (0:inf);     // output coupling Co

    // EQUIVALENT INPUT NOISE
    // The noise of M1's drain, the cascode, R_L and stage 2 is referred to the gate
    // by gm but enters at out1, because a source in series with the gate would be
    // shaped by the input loop and would not give the slope of the NF.
    parameter real noise_voltage = 0 from [0:inf);  // V/sqrt(Hz)
    parameter real noise_current = 0 from [0:inf);  // A/sqrt(Hz), res2 to ground

    branch (res1, gnd) coil1;
    branch (res2, gnd) coil2;
    branch (src, gnd) degeneration;

    real gm_code;

    // Every charge and flux is written inside ddt(). With the capacitance outside,
    // OpenVAF gave Co's branch the derivative of the Cgs voltage.
    analog begin
        gm_code = gm * pow((code + base_units) / (16 + base_units), gm_exponent);

        // INPUT MATCH
        I(in, gnd) <+ ddt(cin * V(in, gnd));
        I(in, res1) <+ ddt(c01 * V(in, res1));
        V(coil1) <+ ddt(l1 * I(coil1));
        I(res1, gnd) <+ ddt(c1 * V(res1, gnd)) + V(res1, gnd) / r1;
        I(res1, gnd) <+ white_noise(4 * `P_K * $temperature / r1, "r1");
        I(res1, res2) <+ ddt(c12 * V(res1, res2));
        V(coil2) <+ ddt(l2 * I(coil2));
        I(res2, gnd) <+ ddt(c2 * V(res2, gnd)) + V(res2, gnd) / r2;
        I(res2, gate) <+ ddt(c23 * V(res2, gate));
        I(gate, gnd) <+ V(gate, gnd) / rb;

        // DEGENERATED FIRST STAGE
        I(gate, src) <+ ddt(cgs * V(gate, src));
        V(degeneration) <+ ddt(ls * I(degeneration));
        I(out1, src) <+ gm_code * V(gate, src);
        I(out1, gnd) <+ V(out1, gnd) / rl + ddt(cl * V(out1, gnd));

        // EQUIVALENT INPUT NOISE
        I(out1, gnd) <+ white_noise(gm_code * gm_code * noise_voltage * noise_voltage, "en");
        I(res2, gnd) <+ white_noise(noise_current * noise_current, "in");

        // STAGE 2
        I(drain, gnd) <+ g2 * vlim * tanh(V(out1, gnd) / vlim);
        I(drain, gnd) <+ V(drain, gnd) / rout + ddt(cout * V(drain, gnd));
        I(drain, out) <+ ddt(co * V(drain, out));
    end
endmodule
