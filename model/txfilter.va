`include "constants.vams"
`include "disciplines.vams"

// Behavioural model of the txfilter chain. The internal nodes carry the differential mode
// (p side minus n side), so every resistor's noise density is twice a single side's.

module txfilter_va(vdda, vddl, vss, inp, inn, outp, outn, bias_en, amp_en, out_en, trim0, trim1, trim2, trim3,
                   wide, gain0, gain1);
    inout vdda, vddl, vss, inp, inn, outp, outn;
    input bias_en, amp_en, out_en, trim0, trim1, trim2, trim3, wide, gain0, gain1;
    electrical vdda, vddl, vss, inp, inn, outp, outn, bias_en, amp_en, out_en, trim0, trim1, trim2, trim3;
    electrical wide, gain0, gain1;

    // enable states, 0 (off) to 1 (settled)
    electrical bias, amp, out;

    // mirror section states, scaled by r_scale
    electrical m1, m2;

    // biquad: v_in, the R2 C2 node, the follower's states and node X
    electrical vi, p, f1, f2, x;
    branch (x, vss) drive;

    // defaults are the typical corner's (tt, 3.3 V, 27 C, trim code 4), from the model testbench's tt run,
    // and the wide mode's from its tt run in that mode

    // real pole and mirror
    parameter real r_m = 1598.6 from (0:inf);
    parameter real c_m_bank = 1.9934e-11 from (0:inf);
    parameter real v_b = 1.6233;
    parameter real gain_m = 2.068;
    parameter real f_m = 1.1283e+08 from (0:inf);
    parameter real q_m = 0.66811 from (0:inf);
    parameter real tau_zm = 3.0125e-10;

    // biquad and output
    parameter real r1 = 900.8 from (0:inf);
    parameter real r2 = 5593.7 from (0:inf);
    parameter real c1_bank = 2.8438e-11 from (0:inf);
    parameter real c2_bank = 7.128e-12 from (0:inf);
    parameter real c1_wire = 1.0205e-12;
    parameter real c2_wire = 1.9433e-13;
    parameter real c_p = 4.2049e-13 from [0:inf);
    parameter real c_x = 2.2642e-13 from [0:inf);
    parameter real gain_f = 1.0337;
    parameter real f_f = 3.0559e+08 from (0:inf);
    parameter real q_f = 0.50926 from (0:inf);
    parameter real tau_zf = 9.9348e-10;
    parameter real gain_out = 1.9953;
    parameter real i_q = 0.00033353 from [0:inf);

    // noise: OTA input voltage per side, replicas' differential output current
    parameter real en2 = 2.0624e-17 from [0:inf);
    parameter real irep2 = 4.1773e-22 from [0:inf);

    // enable settling
    parameter real tau_bias = 7.4505e-08 from (0:inf);
    parameter real tau_amp = 1.4616e-07 from (0:inf);
    parameter real tau_out = 3.0686e-08 from (0:inf);
    parameter real logic_width = 0.03 from (0:inf);

    // wide mode: the banks' halves and their wiring, per unit of the trim scale
    parameter real c_m_bank_wide = 9.5205e-12 from (0:inf);
    parameter real c1_bank_wide = 1.4287e-11 from (0:inf);
    parameter real c2_bank_wide = 3.6014e-12 from (0:inf);
    parameter real c1_wire_wide = 1.4217e-12;
    parameter real c2_wire_wide = 1.2075e-13;
    parameter real c_p_wide = 2.0476e-13 from [0:inf);

    // gain steps: the mirror's gain in codes 1 to 3 against code 0
    parameter real step_1 = 0.50014 from (0:1];
    parameter real step_2 = 0.25008 from (0:1];
    parameter real step_3 = 0.12506 from (0:1];

    parameter real r_scale = 1e3 from (0:inf);

    real supply, code, scale, w, g0, g1, step, c_m, c1, c2, cp, v_node_b, i_rm, i_mirror, i_os, wm, wf;

    analog function real level;
        input v, supply, width;
        real v, supply, width;
        level = 0.5 * (1.0 + tanh((v - 0.5 * supply) / width));
    endfunction

    analog begin
        supply = V(vddl, vss);

        // trim banks
        code = level(V(trim0, vss), supply, logic_width) + 2.0 * level(V(trim1, vss), supply, logic_width)
             + 4.0 * level(V(trim2, vss), supply, logic_width) + 8.0 * level(V(trim3, vss), supply, logic_width);
        scale = 0.815 + 0.03135 * code;

        // modes
        w = level(V(wide, vss), supply, logic_width);
        g0 = level(V(gain0, vss), supply, logic_width);
        g1 = level(V(gain1, vss), supply, logic_width);
        step = (1.0 - g0) * (1.0 - g1) + step_1 * g0 * (1.0 - g1) + step_2 * (1.0 - g0) * g1 + step_3 * g0 * g1;
        c_m = ((1.0 - w) * c_m_bank + w * c_m_bank_wide) * scale;
        c1 = ((1.0 - w) * c1_bank + w * c1_bank_wide) * scale + (1.0 - w) * c1_wire + w * c1_wire_wide;
        c2 = ((1.0 - w) * c2_bank + w * c2_bank_wide) * scale + (1.0 - w) * c2_wire + w * c2_wire_wide;
        cp = (1.0 - w) * c_p + w * c_p_wide;

        // enables: bias, then amplifiers, then output, each a first-order start
        I(bias) <+ tau_bias * ddt(V(bias)) + V(bias) - level(V(bias_en, vss), supply, logic_width);
        I(amp) <+ tau_amp * ddt(V(amp)) + V(amp) - level(V(amp_en, vss), supply, logic_width) * V(bias);
        I(out) <+ tau_out * ddt(V(out)) + V(out) - level(V(out_en, vss), supply, logic_width) * V(amp);

        // real pole: node B is held at v_b once the dump switches open, at vss before
        v_node_b = v_b * V(amp);
        I(inp, vss) <+ ddt(c_m * V(inp, vss)) + (V(inp, vss) - v_node_b) / r_m;
        I(inn, vss) <+ ddt(c_m * V(inn, vss)) + (V(inn, vss) - v_node_b) / r_m;
        i_rm = V(inp, inn) / r_m;

        // mirror, second-order section with a zero
        wm = `M_TWO_PI * f_m;
        I(m1) <+ ddt(V(m1)) / wm - V(m2);
        I(m2) <+ ddt(V(m2)) / wm + V(m1) + V(m2) / q_m - r_scale * i_rm;
        i_mirror = gain_m * step * (V(m1) + tau_zm * wm * V(m2)) / r_scale * V(amp);

        // biquad
        I(vi, vss) <+ -i_mirror;
        I(vi, vss) <+ ddt(c1 * V(vi, vss));
        I(vi, x) <+ V(vi, x) / r1 + white_noise(8.0 * `P_K * $temperature / r1, "r1");
        I(vi, p) <+ ddt(c2 * V(vi, p));
        I(p, vss) <+ V(p, vss) / r2 + ddt(cp * V(p, vss)) + white_noise(8.0 * `P_K * $temperature / r2, "r2");

        // follower OTA, its closed loop as a second-order section with a zero
        wf = `M_TWO_PI * f_f;
        I(f1) <+ ddt(V(f1)) / wf - V(f2);
        I(f2) <+ ddt(V(f2)) / wf + V(f1) + V(f2) / q_f - V(p, vss);
        I(f2) <+ white_noise(2.0 * en2, "ota");
        V(drive) <+ gain_f * (V(f1) + tau_zf * wf * V(f2));

        // the output stage also supplies C_X, and the replicas copy it
        i_os = I(drive) - c_x * ddt(V(x, vss));

        // replicas, each output sinks its quiescent current plus half the differential
        I(outp, vss) <+ V(out) * (i_q + 0.5 * gain_out * i_os);
        I(outn, vss) <+ V(out) * (i_q - 0.5 * gain_out * i_os);
        I(outp, vss) <+ white_noise(0.5 * irep2 * V(out) * V(out), "replica");
        I(outn, vss) <+ white_noise(0.5 * irep2 * V(out) * V(out), "replica");
    end
endmodule
