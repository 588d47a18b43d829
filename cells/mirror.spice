.subckt mirror vdda vss a b bfb vo vcm cms ib en enb t0 t1 t2 t3 wd wdb g0 g0b g1 g1b

* real pole
xrm a b vss rppd w=2u l=12.1u                            $ 1.6 kOhm
* The DAC's 1 pF stays on a, so the half left in the wide mode is 0.5 pF short of half the
* bank and the pole still doubles.
xcm a vss vss vdda t0 t1 t2 t3 wd wdb mode_bank c=19.9p wide=9.45p switch=67.2u

* boosted diode, output stage drains at b
xota vdda vss vcm bfb b gn gp ib vbp vbnc vbpc en enb mirror_ota

* output cascode lines, shared by the diode's output stage and the replicas
* v_in swings about vcm, and the main devices need about 1.25 V of cascode vgs plus vdsat
* at peak current over every corner, so each line is vcm shifted by the vgs difference
* of a follower and a diode at unequal density. Lines drawn from a diode at the bias
* current moved 0.3 V between ss cold and ff hot. A divider of vdda was flat enough, but
* the operating point was then found only by the transient fallback.
xln1 vdda vcm sn vss sg13_hv_nmos w=4u l=1u               $ 5 uA
xln2 sn ib vss vss sg13_hv_nmos w=2u l=1u               $ 10 uA
xln3 vbnc vbnc sn vss sg13_hv_nmos w=5u l=1u              $ vbnc 15 to 25 mV above vcm, for xrn at ss 125 C
xln4 vbnc vbp vdda vdda sg13_hv_pmos w=2u l=1u           $ 5 uA
xlp1 vss vcm sp vdda sg13_hv_pmos w=8u l=1u               $ follower, 5 uA
xlp2 sp vbp vdda vdda sg13_hv_pmos w=4u l=1u            $ 10 uA
xlp3 vbpc vbpc sp vdda sg13_hv_pmos w=8u l=1u             $ vbpc 20 to 90 mV below vcm
xlp4 vbpc ib vss vss sg13_hv_nmos w=1u l=1u              $ 5 uA

* replicas of the output stage, drains matched through the cascodes
* 61 unit fingers against the output stage's 30, 2.033 rather than 2: the
* DAC's 200 kOhm takes 0.8% of the input from the 1.6 kOhm pole resistor and
* the cmfb sense legs take 0.9% at v_in, so the ratio restores the gain of 4
xrn repn gn vss vss sg13_hv_nmos w=69.13u l=0.85u ng=61   $ 183 uA
xrnc vo vbnc repn vss sg13_hv_nmos w=146.4u l=0.675u ng=12 $ 61/30 of xonc, same density
xrp repp gp vdda vdda sg13_hv_pmos w=138.27u l=0.7u ng=61  $ 183 uA
xrpc vo vbpc repp vdda sg13_hv_pmos w=130.1u l=0.4u ng=16  $ 61/30 of xopc, same density

* common-mode sink, b is held at vcm so no cascode is needed
xcms b cms vss vss sg13_hv_nmos w=24u l=1u ng=2          $ 0.24 mA at cms 1.05 V, gm/ID 4.7

* dump switch, returns the dac current in power-down
xdump b enb vss vss sg13_hv_nmos w=16u l=0.45u ng=2      $ 0.5 mA at 44 mV

* power-down clamps
xsd1 vbnc enb vss vss sg13_hv_nmos w=1u l=0.45u
xsd2 vbpc en vdda vdda sg13_hv_pmos w=1u l=0.4u

* wire loads
xwa a vss cparasitic c=30f
xwb b vss cparasitic c=30f
xwvo vo vss cparasitic c=30f

.ends mirror
