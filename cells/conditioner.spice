.subckt conditioner vdda vss vi x xfb out vcm ib en enb oen oenb t0 t1 t2 t3

* active inductor biquad, f0 5 MHz, Q 1
xr1 vi xfb vss rppd w=2u l=6.7u                            $ 0.9 kOhm
xc1 vi vss vss t0 t1 t2 t3 cap_bank c=28.3p
xc2 vi p vss t0 t1 t2 t3 cap_bank c=7.1p                 $ switches at the p end
* R2 is 6.8 kOhm, 20% above (1 + c)^2 / c * R1 for c = 0.25, because the N share of the
* output stage falls with frequency and took Q to about 0.93
xr2 p vcm vss rppd w=1u l=26u

* follower, its output stage absorbs the R1 current
* x is the output stage alone and xfb the R1 end with the inverting input; the top ties
* them, and the loop is opened between them to see both feedback paths through R1 and C2
xota vdda vss p xfb x gn gp ib en enb conditioner_ota

* n-only replica
* The ratio is 4.02 rather than 4. The small-signal N share of the output stage is 0.517
* and falls under mismatch, and the cmfb sense resistors and the DAC's own 200 kOhm take 1.7%
* of the signal, so 4.02 centres the gain's mismatch spread near 12.04 dB at 1 MHz.
xmr sr gn vss vss sg13_hv_nmos w=201u l=1u ng=16         $ 4.02 x output nmos, 233 uA quiescent
xmrc out rc sr vss sg13_hv_nmos w=402u l=0.45u ng=32     $ 4.02 x output cascode

* replica cascode gate
* A copy of the amplifier's n stack sets it, so the replica and the output nmos get the
* same drain voltage at every corner and reach triode together at full current.
xsr0 vr enb vdda vdda sg13_hv_pmos w=2u l=0.4u
xsr1 vr vbr vss rppd w=0.5u l=315u                       $ 160 kOhm, about 10 uA
xsr2 vbr vbr dr vss sg13_hv_nmos w=11.44u l=1u
xsr3 dr dr vss vss sg13_hv_nmos w=9.6u l=1u
xsr4 vbr vss cap_cmim w=18u l=18u
xsw1 rc oen vbr vss sg13_hv_nmos w=2u l=0.45u
xsw2 rc oenb vss vss sg13_hv_nmos w=2u l=0.45u           $ replica off unless oen

* power-down clamp, so vi and x do not float
xpdx x enb vss vss sg13_hv_nmos w=1u l=0.45u

* wire loads
xw1 vi vss cparasitic c=50f
xw2 x vss cparasitic c=30f
xw3 p vss cparasitic c=30f
xw4 sr vss cparasitic c=30f
xw5 out vss cparasitic c=50f

.ends conditioner
