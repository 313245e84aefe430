`include "constants.vams"
`include "disciplines.vams"

module lna(in, out, vdd, gnd);
    inout in, out, vdd, gnd;
    electrical in, out, vdd, gnd;
    electrical res1, res2, gate, src, out1, drain, rfgnd, decap, supply;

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
    parameter real cg = 0 from [0:inf);             // gate to vss_rf: C23's bottom plate, M1's Cgb
    parameter real lrf = 0 from [0:inf);            // vss_rf bond wire; 0 joins vss_rf to gnd
    parameter real cdd = 0 from [0:inf);            // vdd decoupling on vss_rf; 0 leaves it out
    parameter real rdd = 8 from (0:inf);            // its damping resistor
    parameter real ldd = 0 from [0:inf);            // vdd bond wire, which returns the decoupling to the board

    // FIRST STAGE AND TRIM
    parameter real cgs = 0.66e-12 from (0:inf);
    parameter real ls = 0.9e-9 from (0:inf);        // board degeneration coil
    parameter real csrc = 0 from [0:inf);           // src pad and M1's source junctions, to vss_rf
    parameter real ggs = 0 from [0:inf);            // loss of Cgs (gate resistance, channel charging)
    parameter real gmb = 0 from [0:inf);            // M1's body transconductance, bulk on vss_rf
    parameter real gm_delay = 0 from [0:inf);       // delay of M1's channel current behind its gate
    parameter real out1_delay = 0 from [0:inf);     // delay of the current reaching out1, cascode node included
    parameter real cgd = 0 from [0:inf);            // gate to out1 through the stack
    parameter real alpha = 1 from (0:1];            // part of M1's signal current that reaches out1 at code 16
    parameter real alpha_exponent = 1 from [0:inf); // the part lost at the cascode node grows as gm^-alpha_exponent
    parameter real gm = 64e-3 from (0:inf);         // at code 16, stack saturated
    parameter integer code = 16 from [0:31];
    parameter real base_units = 8 from [0:inf);     // DAC base leg, in LSB
    parameter real core_current = 4.2e-3 from (0:inf);   // at code 16, stack saturated
    parameter real current_exponent = 0.9 from (0:2];    // current grows as (code + base)^exponent
    parameter real gm_exponent = 0.7 from [0:2];    // gm grows as current^gm_exponent
    parameter real rl = 170 from (0:inf);           // load R_L on out1
    parameter real cl = 0.2e-12 from [0:inf);       // out1 pole, near 1.5 GHz
    parameter real gin2 = 0 from [0:inf);           // stage 2's input conductance on out1

    // HEADROOM OF THE STACK
    // Knees are levels of out1 at the saturated current through rl.
    parameter real cascode_knee = 0 from [0:inf);   // below it the cascode leaves saturation
    parameter real m1_knee = 0 from [0:inf);        // below it M1 leaves saturation
    parameter real knee_width = 0.05 from (0:inf);
    parameter real pass_voltage = 1 from (0:inf);   // headroom lost that halves the passed current
    parameter real pass_exponent = 1 from (0:inf);
    parameter real sag_voltage = 1 from (0:inf);    // headroom lost that halves the core current

    // STAGE 2 AND OUTPUT
    parameter real g2 = 40e-3 from (0:inf);
    parameter real vlim = 0.2 from (0:inf);         // out1 swing where stage 2 saturates
    parameter real rout = 60 from (0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real co = 10.19e-12 from (0:inf);     // output coupling Co
    parameter real cmix = 0 from [0:inf);           // Co's bottom plate and the mix wiring, to gnd

    // EQUIVALENT INPUT NOISE
    // The noise of M1's drain, the cascode, R_L and stage 2 is referred to the gate
    // by the transconductance that reaches out1 but enters at out1, because a
    // source in series with the gate would be shaped by the input loop and would
    // not give the slope of the NF.
    parameter real noise_voltage = 0 from [0:inf);  // V/sqrt(Hz)
    parameter real noise_current = 0 from [0:inf);  // A/sqrt(Hz), res2 to ground
    parameter real noise_drain = 0 from [0:inf);    // A/sqrt(Hz), channel noise of M1 from src to out1

    branch (res1, gnd) coil1;
    branch (res2, gnd) coil2;
    branch (src, gnd) degeneration;
    branch (rfgnd, gnd) bond;
    branch (supply, gnd) supply_bond;
    branch (in, rfgnd) pad;
    branch (res1, rfgnd) shunt1;
    branch (res1, gnd) loss1;
    branch (res2, rfgnd) shunt2;
    branch (res2, gnd) loss2;
    branch (gate, rfgnd) gate_shunt;
    branch (src, rfgnd) source_shunt;
    branch (gate, src) gate_source;

    analog function real headroom_lost;
        input knee, level, width;
        real knee, level, width, x;
        begin
            // softplus; the floor keeps pow() and its derivative finite
            x = max((knee - level) / width, -200);
            if (x > 30)
                headroom_lost = width * x;
            else
                headroom_lost = width * ln(1 + exp(x));
        end
    endfunction

    real saturated, out1_level, cascode_lost, m1_lost, core, passed, gm_code, gmb_code, reaching, alpha_code;

    // Every charge and flux is written inside ddt(). With the capacitance outside,
    // OpenVAF gave Co's branch the derivative of the Cgs voltage. The shunts on
    // vss_rf and the losses beside the coils have named branches: written as
    // I(res1, rfgnd) beside I(res1, gnd), the compiled model lost 1.4 dB of gain.
    // M1's two channel currents stay unnamed, which gave 26 dB too much when named.
    analog begin
        // TRIM CODE AND HEADROOM
        // out1 sits rl times the core current below vdd. Once it falls under the
        // cascode's knee, the cascode passes only part of M1's signal current to
        // out1 and the rest is lost at its source; under M1's knee the core current
        // sags as well.
        saturated = core_current * pow((code + base_units) / (16 + base_units), current_exponent);
        out1_level = V(vdd, gnd) - rl * saturated;
        cascode_lost = headroom_lost(cascode_knee, out1_level, knee_width);
        m1_lost = headroom_lost(m1_knee, out1_level, knee_width);
        core = saturated / (1 + pow(m1_lost / sag_voltage, 2));
        passed = 1 / (1 + pow(cascode_lost / pass_voltage, pass_exponent));
        gm_code = gm * pow(core / core_current, gm_exponent);
        gmb_code = gmb * gm_code / gm;
        alpha_code = 1 - (1 - alpha) * pow(gm / gm_code, alpha_exponent);
        reaching = alpha_code * passed;

        // INPUT MATCH
        I(pad) <+ ddt(cin * V(pad));
        I(in, res1) <+ ddt(c01 * V(in, res1));
        V(coil1) <+ ddt(l1 * I(coil1));
        I(shunt1) <+ ddt(c1 * V(shunt1));
        I(loss1) <+ V(loss1) / r1;
        I(loss1) <+ white_noise(4 * `P_K * $temperature / r1, "r1");
        I(res1, res2) <+ ddt(c12 * V(res1, res2));
        V(coil2) <+ ddt(l2 * I(coil2));
        I(shunt2) <+ ddt(c2 * V(shunt2));
        I(loss2) <+ V(loss2) / r2;
        I(res2, gate) <+ ddt(c23 * V(res2, gate));
        I(gate, gnd) <+ V(gate, gnd) / rb;
        I(gate_shunt) <+ ddt(cg * V(gate_shunt));
        V(bond) <+ ddt(lrf * I(bond));
        I(rfgnd, decap) <+ V(rfgnd, decap) / rdd;
        I(decap, supply) <+ ddt(cdd * V(decap, supply));
        V(supply_bond) <+ ddt(ldd * I(supply_bond));

        // DEGENERATED FIRST STAGE
        // M1's channel current flows into src; the part that reaches out1 comes from
        // out1 and the rest is lost at the cascode's source. Each delay is first order.
        I(gate_source) <+ ddt(cgs * V(gate_source)) + ggs * V(gate_source);
        V(degeneration) <+ ddt(ls * I(degeneration));
        I(source_shunt) <+ ddt(csrc * V(source_shunt));
        I(gate, out1) <+ ddt(cgd * V(gate, out1));
        I(out1, src) <+ reaching * (gm_code * V(gate_source) + gmb_code * V(rfgnd, src))
            - ddt(reaching * gm_code * out1_delay * V(gate_source));
        I(gnd, src) <+ (1 - reaching) * (gm_code * V(gate_source) + gmb_code * V(rfgnd, src))
            - ddt(gm_code * (gm_delay - reaching * out1_delay) * V(gate_source));
        I(out1, gnd) <+ V(out1, gnd) * (1 / rl + gin2) + ddt(cl * V(out1, gnd));

        // EQUIVALENT INPUT NOISE
        I(out1, gnd) <+ white_noise(pow(reaching * gm_code * noise_voltage, 2), "en");
        I(loss2) <+ white_noise(noise_current * noise_current, "in");
        I(src, out1) <+ white_noise(noise_drain * noise_drain, "id");

        // STAGE 2
        I(drain, gnd) <+ g2 * vlim * tanh(V(out1, gnd) / vlim);
        I(drain, gnd) <+ V(drain, gnd) / rout + ddt(cout * V(drain, gnd));
        I(drain, out) <+ ddt(co * V(drain, out));
        I(out, gnd) <+ ddt(cmix * V(out, gnd));

        // SUPPLY
        // This contribution stays last. Placed ahead of the signal branches, the
        // compiled model lost 7 dB of gain and its match, with the same equations.
        I(vdd, gnd) <+ core;
    end
endmodule
