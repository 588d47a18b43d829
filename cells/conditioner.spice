.subckt conditioner vdda vss vip vin xp xn xfbp xfbn outp outn vcm ib_p ib_n en enb oen oenb t0 t1 t2 t3 wd wdb

* active inductor biquad, f0 5 MHz, Q 1, side p
xr1_p vip xfbp vss rppd w=2u l=6.7u                        $ 0.9 kOhm
xc1_p vip vss vss vdda t0 t1 t2 t3 wd wdb mode_bank c=28.4p wide=14.2p switch=89.6u $ four units a step
xc2_p vip pp vss vdda t0 t1 t2 t3 wd wdb mode_bank c=7.1p wide=3.55p switch=22.4u $ switches at the p end
xr2_p pp vcm vss rppd w=1u l=21.5u                         $ (1 + c)^2 / c x R1 for c = 0.25, 5.6 kOhm

* side n
xr1_n vin xfbn vss rppd w=2u l=6.7u
xc1_n vin vss vss vdda t0 t1 t2 t3 wd wdb mode_bank c=28.4p wide=14.2p switch=89.6u
xc2_n vin pn vss vdda t0 t1 t2 t3 wd wdb mode_bank c=7.1p wide=3.55p switch=22.4u
xr2_n pn vcm vss rppd w=1u l=21.5u

* followers, each output stage absorbs its R1 current
* x is the output stage alone and xfb the R1 end with the inverting input; the top ties
* them, so the loop can be opened between them and both feedback paths are seen
xota_p vdda vss pp xfbp xp gn_p gp_p ib_p en enb pb_p conditioner_ota
xota_n vdda vss pn xfbn xn gn_n gp_n ib_n en enb pb_n conditioner_ota

* folded output
* Each output sinks 2 x the n current of one side and 2 x the p current of the other,
* turned around, so the class a/b law and its quiescent noise cancel between the sides.
* outn = 2 (In_p + Ip_n) and outp = 2 (In_n + Ip_p).
xmr_p sr_p gn_p vss vss sg13_hv_nmos w=100u l=0.5u ng=10        $ 2 x output nmos
xmrc_p outn rc_p sr_p vss sg13_hv_nmos w=200u l=0.45u ng=20   $ density of the amplifier's cascode
xmr_n sr_n gn_n vss vss sg13_hv_nmos w=100u l=0.5u ng=10
xmrc_n outp rc_n sr_n vss sg13_hv_nmos w=200u l=0.45u ng=20

* p replicas, drains held near vcm by their cascodes
xmq_p sq_p gp_p vdda vdda sg13_hv_pmos w=430u l=0.5u ng=24      $ 2 x output pmos
xmqc_p tq_p qc sq_p vdda sg13_hv_pmos w=430u l=0.4u ng=24
xmq_n sq_n gp_n vdda vdda sg13_hv_pmos w=430u l=0.5u ng=24
xmqc_n tq_n qc sq_n vdda sg13_hv_pmos w=430u l=0.4u ng=24
xqd qc qc vcm vdda sg13_hv_pmos w=37u l=0.4u ng=2             $ 10 uA, cascode density at Iq
xqr qc qe vss rppd w=0.5u l=125u
xqe qe en vss vss sg13_hv_nmos w=2u l=0.45u
xqo qc oen vdda vdda sg13_hv_pmos w=2u l=0.4u ng=2           $ p cascodes off until out_en, so no p current
* charges tq before the turnarounds conduct; one 1 um finger in each layout half holds qc
* within 0.1 V of vdda against xqr's current (tt, schematic wake-up record)

* turnarounds, p current of side p into outp and of side n into outn
* The diode and the output device see the same current through equal cascodes, so their
* drains match while both cascodes are saturated; a shared cascode with the n replica would not.
* At low current the diode's cascode has only tq - tm across it and leaves saturation first.
xmt_p tm_p tq_p vss vss sg13_hv_nmos w=100u l=1u ng=10
xmtc_p tq_p rc_p tm_p vss sg13_hv_nmos w=200u l=0.45u ng=20
xmu_p su_p tq_p vss vss sg13_hv_nmos w=100u l=1u ng=10
xmuc_p outp rc_p su_p vss sg13_hv_nmos w=200u l=0.45u ng=20
xmt_n tm_n tq_n vss vss sg13_hv_nmos w=100u l=1u ng=10
xmtc_n tq_n rc_n tm_n vss sg13_hv_nmos w=200u l=0.45u ng=20
xmu_n su_n tq_n vss vss sg13_hv_nmos w=100u l=1u ng=10
xmuc_n outn rc_n su_n vss sg13_hv_nmos w=200u l=0.45u ng=20

* turnarounds held off until out_en, so no charge on tq reaches the mixer
xtq_p tq_p oenb vss vss sg13_hv_nmos w=2u l=0.45u
xtq_n tq_n oenb vss vss sg13_hv_nmos w=2u l=0.45u

* replica cascode gates
* A copy of the amplifier's output cascode gate line sets each, so the replica and the output
* nmos get nearly the same drain voltage at every corner. The copy takes its current from pb,
* as xmb9 does, so it also tracks the amplifier's line over supply and temperature.
xsr0_p vbr_p pb_p vdda vdda sg13_hv_pmos w=4u l=1u         $ as xmb9, 11 uA
xsr2_p vbr_p vbr_p dr_p vss sg13_hv_nmos w=14u l=0.45u        $ xdc2
xsr3_p dr_p vss vss rppd w=0.5u l=108u                     $ xrc
xsr4_p vbr_p vss cap_cmim w=18u l=18u
xsw1_p rc_p oen vbr_p vss sg13_hv_nmos w=2u l=0.45u
xsw2_p rc_p oenb vss vss sg13_hv_nmos w=2u l=0.45u         $ replica off unless oen

xsr0_n vbr_n pb_n vdda vdda sg13_hv_pmos w=4u l=1u
xsr2_n vbr_n vbr_n dr_n vss sg13_hv_nmos w=14u l=0.45u
xsr3_n dr_n vss vss rppd w=0.5u l=108u
xsr4_n vbr_n vss cap_cmim w=18u l=18u
xsw1_n rc_n oen vbr_n vss sg13_hv_nmos w=2u l=0.45u
xsw2_n rc_n oenb vss vss sg13_hv_nmos w=2u l=0.45u

* power-down clamps, so vi and x do not float
xpdx_p xp enb vss vss sg13_hv_nmos w=1u l=0.45u
xpdx_n xn enb vss vss sg13_hv_nmos w=1u l=0.45u

.ends conditioner
