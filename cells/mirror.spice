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
xln3 vbnc vbnc sn vss sg13_hv_nmos w=5u l=1u              $ vbnc 15 to 25 mV above vcm, for the replicas at ss 125 C
xln4 vbnc vbp vdda vdda sg13_hv_pmos w=2u l=1u           $ 5 uA
xlp1 vss vcm sp vdda sg13_hv_pmos w=8u l=1u               $ follower, 5 uA
xlp2 sp vbp vdda vdda sg13_hv_pmos w=4u l=1u            $ 10 uA
xlp3 vbpc vbpc sp vdda sg13_hv_pmos w=8u l=1u             $ vbpc 20 to 90 mV below vcm
xlp4 vbpc ib vss vss sg13_hv_nmos w=1u l=1u              $ 5 uA

* replicas of the output stage, drains matched through the cascodes
* 120 units against the output stage's 59, 2.034 rather than 2: the DAC's
* 200 kOhm takes 0.8% of the input from the 1.6 kOhm pole resistor and the
* cmfb sense legs take 0.9% at v_in, so the ratio restores the gain of 4.
* Gain steps switch whole groups at their gates, so every step is a ratio of equal units:
* group 0 conducts at gain 0, group 1 up to gain 1, group 2 up to gain 2, group 3 always.
* The groups sit on a common centroid with the output stage, in two rows of units
* (n row, p row above) mirrored about the centre: 3 2 1 0 d 0 1 2 3 in eighths,
* so each group and the diode d share one centroid. Units 1.525 uA each.
xrn repn gn0 vss vss sg13_hv_nmos w=34.2u l=2u ng=60     $ 60 units, 92 uA
xrnc vo cn0 repn vss sg13_hv_nmos w=72u l=0.675u ng=12   $ 1.2 um a unit, as xonc
xrp repp gp0 vdda vdda sg13_hv_pmos w=68.4u l=1.05u ng=60 $ 60 units
xrpc vo cp0 repp vdda sg13_hv_pmos w=64u l=0.4u ng=8     $ 1.067 um a unit, as xopc

xrn1 repn1 gn1 vss vss sg13_hv_nmos w=17.1u l=2u ng=30   $ 30 units
xrnc1 vo cn1 repn1 vss sg13_hv_nmos w=36u l=0.675u ng=6
xrp1 repp1 gp1 vdda vdda sg13_hv_pmos w=34.2u l=1.05u ng=30
xrpc1 vo cp1 repp1 vdda sg13_hv_pmos w=32u l=0.4u ng=4

xrn2 repn2 gn2 vss vss sg13_hv_nmos w=8.55u l=2u ng=15   $ 15 units
xrnc2 vo cn2 repn2 vss sg13_hv_nmos w=18u l=0.675u ng=3
xrp2 repp2 gp2 vdda vdda sg13_hv_pmos w=17.1u l=1.05u ng=15
xrpc2 vo cp2 repp2 vdda sg13_hv_pmos w=16u l=0.4u ng=2

xrn3 repn3 gn vss vss sg13_hv_nmos w=8.55u l=2u ng=15    $ 15 units
xrnc3 vo vbnc repn3 vss sg13_hv_nmos w=18u l=0.675u ng=3
xrp3 repp3 gp vdda vdda sg13_hv_pmos w=17.1u l=1.05u ng=15
xrpc3 vo vbpc repp3 vdda sg13_hv_pmos w=16u l=0.4u ng=2

* gain switches, gates only
* A group is on when its gate lines pass gn, gp, vbnc and vbpc; an off group has its gates
* on its source rail and its cascodes off. Group 0's lines are fed from group 1's, so they
* need no series pair. Group 2's lines go to the rail through a series pair: returned to group
* 1's lines instead, or with its switches placed before group 0's, the testbenches' power-up
* transient stopped at 0.39 us on a time step too small at inp (tt).
xsn1 gn g1b gn1 vss sg13_hv_nmos w=4u l=0.45u
xsn1r gn1 g1 vss vss sg13_hv_nmos w=1u l=0.45u
xsn0 gn1 g0b gn0 vss sg13_hv_nmos w=4u l=0.45u
xsn0r gn0 g0 vss vss sg13_hv_nmos w=1u l=0.45u

xsc1 vbnc g1b cn1 vss sg13_hv_nmos w=2u l=0.45u
xsc1r cn1 g1 vss vss sg13_hv_nmos w=1u l=0.45u
xsc0 cn1 g0b cn0 vss sg13_hv_nmos w=2u l=0.45u
xsc0r cn0 g0 vss vss sg13_hv_nmos w=1u l=0.45u

xsp1 gp g1 gp1 vdda sg13_hv_pmos w=8u l=0.4u
xsp1r gp1 g1b vdda vdda sg13_hv_pmos w=2u l=0.4u
xsp0 gp1 g0 gp0 vdda sg13_hv_pmos w=8u l=0.4u
xsp0r gp0 g0b vdda vdda sg13_hv_pmos w=2u l=0.4u

xsq1 vbpc g1 cp1 vdda sg13_hv_pmos w=4u l=0.4u
xsq1r cp1 g1b vdda vdda sg13_hv_pmos w=2u l=0.4u
xsq0 cp1 g0 cp0 vdda sg13_hv_pmos w=4u l=0.4u
xsq0r cp0 g0b vdda vdda sg13_hv_pmos w=2u l=0.4u

xsn2a gn g0b gn2 vss sg13_hv_nmos w=1u l=0.45u
xsn2b gn g1b gn2 vss sg13_hv_nmos w=1u l=0.45u
xsn2c gn2 g0 sn2 vss sg13_hv_nmos w=1u l=0.45u
xsn2d sn2 g1 vss vss sg13_hv_nmos w=1u l=0.45u
xsc2a vbnc g0b cn2 vss sg13_hv_nmos w=1u l=0.45u
xsc2b vbnc g1b cn2 vss sg13_hv_nmos w=1u l=0.45u
xsc2c cn2 g0 sc2 vss sg13_hv_nmos w=1u l=0.45u
xsc2d sc2 g1 vss vss sg13_hv_nmos w=1u l=0.45u
xsp2a gp g0 gp2 vdda sg13_hv_pmos w=2u l=0.4u
xsp2b gp g1 gp2 vdda sg13_hv_pmos w=2u l=0.4u
xsp2c gp2 g0b sp2 vdda sg13_hv_pmos w=2u l=0.4u
xsp2d sp2 g1b vdda vdda sg13_hv_pmos w=2u l=0.4u
xsq2a vbpc g0 cp2 vdda sg13_hv_pmos w=2u l=0.4u
xsq2b vbpc g1 cp2 vdda sg13_hv_pmos w=2u l=0.4u
xsq2c cp2 g0b sq2 vdda sg13_hv_pmos w=2u l=0.4u
xsq2d sq2 g1b vdda vdda sg13_hv_pmos w=2u l=0.4u

* gate load dummies
* An off group takes its gate capacitance off gn and gp, and without these the mirror loop had
* 9.85 dB of gain margin at code 3 (stab, tt, extracted conditioner). A MOS capacitor of the
* group's own size takes its place, so the mirror OTA sees the code 0 load in every step.
* The switches are in series with the dummy only, and an unused dummy is held on its rail.
xdn0 vss dn0 vss vss sg13_hv_nmos w=34.2u l=2u ng=60        $ as xrn
xdp0 vdda dp0 vdda vdda sg13_hv_pmos w=68.4u l=1.05u ng=60   $ as xrp
xdn1 vss dn1 vss vss sg13_hv_nmos w=17.1u l=2u ng=30        $ as xrn1
xdp1 vdda dp1 vdda vdda sg13_hv_pmos w=34.2u l=1.05u ng=30   $ as xrp1
xdn2 vss dn2 vss vss sg13_hv_nmos w=8.55u l=2u ng=15        $ as xrn2
xdp2 vdda dp2 vdda vdda sg13_hv_pmos w=17.1u l=1.05u ng=15   $ as xrp2

* dummy 0 on with g0 or g1
xtn0a gn g0 dn0 vss sg13_hv_nmos w=4u l=0.45u           $ as xsn1
xtn0b gn g1 dn0 vss sg13_hv_nmos w=4u l=0.45u
xtn0c dn0 g0b tn0 vss sg13_hv_nmos w=1u l=0.45u         $ hold only, as xsn1r
xtn0d tn0 g1b vss vss sg13_hv_nmos w=1u l=0.45u
xtp0a gp g0b dp0 vdda sg13_hv_pmos w=8u l=0.4u          $ as xsp1
xtp0b gp g1b dp0 vdda sg13_hv_pmos w=8u l=0.4u
xtp0c dp0 g0 tp0 vdda sg13_hv_pmos w=2u l=0.4u          $ hold only, as xsp1r
xtp0d tp0 g1 vdda vdda sg13_hv_pmos w=2u l=0.4u

* dummy 1 on with g1
xtn1 gn g1 dn1 vss sg13_hv_nmos w=4u l=0.45u
xtn1r dn1 g1b vss vss sg13_hv_nmos w=1u l=0.45u
xtp1 gp g1b dp1 vdda sg13_hv_pmos w=8u l=0.4u
xtp1r dp1 g1 vdda vdda sg13_hv_pmos w=2u l=0.4u

* dummy 2 on with g0 and g1
xtn2a gn g0 tn2 vss sg13_hv_nmos w=2u l=0.45u           $ series pair, so twice xsn2a
xtn2b tn2 g1 dn2 vss sg13_hv_nmos w=2u l=0.45u
xtn2c dn2 g0b vss vss sg13_hv_nmos w=1u l=0.45u
xtn2d dn2 g1b vss vss sg13_hv_nmos w=1u l=0.45u
xtp2a gp g0b tp2 vdda sg13_hv_pmos w=4u l=0.4u          $ series pair, so twice xsp2a
xtp2b tp2 g1b dp2 vdda sg13_hv_pmos w=4u l=0.4u
xtp2c dp2 g0 vdda vdda sg13_hv_pmos w=2u l=0.4u
xtp2d dp2 g1 vdda vdda sg13_hv_pmos w=2u l=0.4u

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
