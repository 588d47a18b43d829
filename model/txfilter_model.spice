* txfilter behavioural model, the OSDI device of model/txfilter.va

.subckt txfilter_model vdda vddl vss inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3
+ r_m=1.6e3 c_m_bank=19.9p v_b=1.6 gain_m=2.0 f_m=150e6 q_m=0.7 tau_zm=0
+ r1=0.9e3 r2=5.6e3 c1_bank=28.4p c1_wire=0 c2_bank=7.1p c2_wire=0 c_p=0.2p c_x=0.2p
+ gain_f=1.0 f_f=300e6 q_f=0.5 tau_zf=0 gain_out=2.0 i_q=0.3m
+ en2=2e-17 irep2=3e-22 tau_bias=0.2u tau_amp=0.15u tau_out=0.15u
.model txfilter_chain txfilter_va r_m={r_m} c_m_bank={c_m_bank} v_b={v_b} gain_m={gain_m} f_m={f_m}
+ q_m={q_m} tau_zm={tau_zm} r1={r1} r2={r2} c1_bank={c1_bank} c1_wire={c1_wire} c2_bank={c2_bank}
+ c2_wire={c2_wire} c_p={c_p} c_x={c_x} gain_f={gain_f} f_f={f_f} q_f={q_f} tau_zf={tau_zf}
+ gain_out={gain_out} i_q={i_q} en2={en2} irep2={irep2} tau_bias={tau_bias} tau_amp={tau_amp}
+ tau_out={tau_out}
nchain vdda vddl vss inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 txfilter_chain
.ends txfilter_model
