* txfilter behavioural model, the OSDI device of model/txfilter.va
* defaults: the typical corner (tt, 3.3 V, 27 C, trim code 5), as the model testbench took them from
* the block simulations of its tt run

.subckt txfilter_model vdda vddl vss inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1
+ r_m=1598.6 c_m_bank=1.9919e-11 v_b=1.6232 gain_m=2.0506 f_m=1.6533e+08 q_m=0.75177
+ tau_zm=7.1562e-10 r1=900.81 r2=5593.7 c1_bank=2.8423e-11 c1_wire=7.2537e-13 c2_bank=7.1115e-12
+ c2_wire=1.0693e-13 c_p=2.7755e-13 c_x=1.6721e-13 gain_f=1.0555 f_f=2.6565e+08 q_f=0.37532
+ tau_zf=1.5407e-09 gain_out=1.9925 i_q=0.00031457 en2=2.2857e-17 irep2=2.7511e-22
+ tau_bias=7.593e-08 tau_amp=1.5768e-07 tau_out=1.1391e-08
.model txfilter_chain txfilter_va r_m={r_m} c_m_bank={c_m_bank} v_b={v_b} gain_m={gain_m} f_m={f_m}
+ q_m={q_m} tau_zm={tau_zm} r1={r1} r2={r2} c1_bank={c1_bank} c1_wire={c1_wire} c2_bank={c2_bank}
+ c2_wire={c2_wire} c_p={c_p} c_x={c_x} gain_f={gain_f} f_f={f_f} q_f={q_f} tau_zf={tau_zf}
+ gain_out={gain_out} i_q={i_q} en2={en2} irep2={irep2} tau_bias={tau_bias} tau_amp={tau_amp}
+ tau_out={tau_out}
nchain vdda vddl vss inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter_chain
.ends txfilter_model
