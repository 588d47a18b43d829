* txfilter behavioural model, the OSDI device of model/txfilter.va
* defaults: the typical corner (tt, 3.3 V, 27 C, trim code 4), as the model testbench took them from
* the block simulations of its tt run

.subckt txfilter_model vdda vddl vss inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1
+ r_m=1598.6 c_m_bank=1.9934e-11 v_b=1.6233 gain_m=2.068 f_m=1.1283e+08 q_m=0.66811
+ tau_zm=3.0125e-10 r1=900.8 r2=5593.7 c1_bank=2.8438e-11 c1_wire=1.0205e-12 c2_bank=7.128e-12
+ c2_wire=1.9433e-13 c_p=4.2049e-13 c_x=2.2642e-13 gain_f=1.0337 f_f=3.0559e+08 q_f=0.50926
+ tau_zf=9.9348e-10 gain_out=1.9953 i_q=0.00033353 en2=2.0624e-17 irep2=4.1773e-22
+ tau_bias=7.4505e-08 tau_amp=1.4616e-07 tau_out=3.0686e-08
+ c_m_bank_wide=9.5205e-12 c1_bank_wide=1.4287e-11 c1_wire_wide=1.4217e-12 c2_bank_wide=3.6014e-12 c2_wire_wide=1.2075e-13 c_p_wide=2.0476e-13 step_1=0.50014 step_2=0.25008 step_3=0.12506
.model txfilter_chain txfilter_va r_m={r_m} c_m_bank={c_m_bank} v_b={v_b} gain_m={gain_m} f_m={f_m}
+ q_m={q_m} tau_zm={tau_zm} r1={r1} r2={r2} c1_bank={c1_bank} c1_wire={c1_wire} c2_bank={c2_bank}
+ c2_wire={c2_wire} c_p={c_p} c_x={c_x} gain_f={gain_f} f_f={f_f} q_f={q_f} tau_zf={tau_zf}
+ gain_out={gain_out} i_q={i_q} en2={en2} irep2={irep2} tau_bias={tau_bias} tau_amp={tau_amp}
+ tau_out={tau_out} c_m_bank_wide={c_m_bank_wide} c1_bank_wide={c1_bank_wide} c1_wire_wide={c1_wire_wide} c2_bank_wide={c2_bank_wide} c2_wire_wide={c2_wire_wide} c_p_wide={c_p_wide} step_1={step_1} step_2={step_2} step_3={step_3}
nchain vdda vddl vss inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter_chain
.ends txfilter_model
