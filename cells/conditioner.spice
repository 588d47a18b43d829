.subckt conditioner vdda vss vip vin xp xn xfbp xfbn outp outn vcm ib_p ib_n en enb oen oenb t0 t1 t2 t3

* active inductor biquad, f0 5 MHz, Q 1, side p
xr1_p vip xfbp vss rppd w=2u l=6.7u                        $ 0.9 kOhm
xc1_p vip vss vss t0 t1 t2 t3 cap_bank c=28.4p             $ four units a step
xc2_p vip pp vss t0 t1 t2 t3 cap_bank c=7.1p               $ switches at the p end
* R2 is 20% above (1 + c)^2 / c * R1 for c = 0.25, because the N share of the output
* stage falls with frequency and took Q to about 0.93
xr2_p pp vcm vss rppd w=1u l=26u                           $ 6.8 kOhm

* side n
xr1_n vin xfbn vss rppd w=2u l=6.7u
xc1_n vin vss vss t0 t1 t2 t3 cap_bank c=28.4p
xc2_n vin pn vss t0 t1 t2 t3 cap_bank c=7.1p
xr2_n pn vcm vss rppd w=1u l=26u

* followers, each output stage absorbs its R1 current
* x is the output stage alone and xfb the R1 end with the inverting input; the top ties
* them, so the loop can be opened between them and both feedback paths are seen
xota_p vdda vss pp xfbp xp gn_p gp_p ib_p en enb conditioner_ota
xota_n vdda vss pn xfbn xn gn_n gp_n ib_n en enb conditioner_ota

* n-only replicas, exactly 4 x the output nmos in 10 um fingers
* the sides cross, so outp sinks more as vip rises
xmr_p sr_p gn_p vss vss sg13_hv_nmos w=200u l=1u ng=20
xmrc_p outn rc_p sr_p vss sg13_hv_nmos w=400u l=0.45u ng=40
xmr_n sr_n gn_n vss vss sg13_hv_nmos w=200u l=1u ng=20
xmrc_n outp rc_n sr_n vss sg13_hv_nmos w=400u l=0.45u ng=40

* replica cascode gates
* A copy of the amplifier's n stack sets each, so the replica and the output nmos get the
* same drain voltage at every corner and reach triode together at full current.
xsr0_p vr_p enb vdda vdda sg13_hv_pmos w=2u l=0.4u
xsr1_p vr_p vbr_p vss rppd w=0.5u l=315u                   $ 160 kOhm, about 10 uA
xsr2_p vbr_p vbr_p dr_p vss sg13_hv_nmos w=11.44u l=1u
xsr3_p dr_p dr_p vss vss sg13_hv_nmos w=9.6u l=1u
xsr4_p vbr_p vss cap_cmim w=18u l=18u
xsw1_p rc_p oen vbr_p vss sg13_hv_nmos w=2u l=0.45u
xsw2_p rc_p oenb vss vss sg13_hv_nmos w=2u l=0.45u         $ replica off unless oen

xsr0_n vr_n enb vdda vdda sg13_hv_pmos w=2u l=0.4u
xsr1_n vr_n vbr_n vss rppd w=0.5u l=315u
xsr2_n vbr_n vbr_n dr_n vss sg13_hv_nmos w=11.44u l=1u
xsr3_n dr_n dr_n vss vss sg13_hv_nmos w=9.6u l=1u
xsr4_n vbr_n vss cap_cmim w=18u l=18u
xsw1_n rc_n oen vbr_n vss sg13_hv_nmos w=2u l=0.45u
xsw2_n rc_n oenb vss vss sg13_hv_nmos w=2u l=0.45u

* power-down clamps, so vi and x do not float
xpdx_p xp enb vss vss sg13_hv_nmos w=1u l=0.45u
xpdx_n xn enb vss vss sg13_hv_nmos w=1u l=0.45u

.ends conditioner
