.subckt bias vdda vss en enb vcm ib1 ib2 ib3 ib4 ib5

* beta multiplier core, 10 uA a branch
xmn1 ng ng vss vss sg13_hv_nmos w=2u l=2u
* x4 on 19 kohm, vgs 1.05 v, 0.18 v across rs
xmn2 pg ng ns vss sg13_hv_nmos w=8u l=2u
xrs ns vss vss rppd w=1u l=72u
* vsg 1.07 v at 10 uA, long for output resistance
xmp1 ng pg vdda vdda sg13_hv_pmos w=8u l=2u
xmp2 pg pg vdda vdda sg13_hv_pmos w=8u l=2u

* start-up
* the long pull-up leaks 1.1 uA into xms2 once the core runs; a weaker one
* delays the start on a 1 us supply ramp past the end of the ramp
xms1 st enb vdda vdda sg13_hv_pmos w=0.5u l=40u
xms2 st ng vss vss sg13_hv_nmos w=2u l=1u
xms3 pg st ng vss sg13_hv_nmos w=2u l=1u

* power-down
xmpd1 pg en vdda vdda sg13_hv_pmos w=1u l=0.4u
xmpd2 ng enb vss vss sg13_hv_nmos w=1u l=0.45u
xmpd3 st enb vss vss sg13_hv_nmos w=1u l=0.45u

* bias outputs, 10 uA each, within 1% from 0.5 v to 2.5 v
xmo1 ib1 pg vdda vdda sg13_hv_pmos w=8u l=2u
xmo2 ib2 pg vdda vdda sg13_hv_pmos w=8u l=2u
xmo3 ib3 pg vdda vdda sg13_hv_pmos w=8u l=2u
xmo4 ib4 pg vdda vdda sg13_hv_pmos w=8u l=2u
xmo5 ib5 pg vdda vdda sg13_hv_pmos w=8u l=2u

* vcm ladder, 10 uA
* The lower resistor is 23 kOhm longer than the upper one. It lifts vcm by the 0.15 V that
* the n diode's vgs exceeds the p diode's vsg, so vcm sits at half the supply.
xmlt lt enb vdda vdda sg13_hv_pmos w=2u l=0.4u
xrt lt gn vss rppd w=1u l=205u
xmld gn gn mid vss sg13_hv_nmos w=8u l=1u
* own well, so the follower pmos matches it
xmlp gp gp mid mid sg13_hv_pmos w=20u l=1u
xrb gp lb vss rppd w=1u l=325u
xmlb lb en vss vss sg13_hv_nmos w=2u l=0.45u

* class ab follower, 20 uA quiescent
* twice the ladder diodes, so vcm sits at the ladder midpoint
xmon vdda gn vcm vss sg13_hv_nmos w=16u l=1u
xmop vss gp vcm vcm sg13_hv_pmos w=40u l=1u
* decoupling, 3.75 pf
xcv vcm vss cap_cmim w=50u l=50u

* follower off and vcm held low in power-down
xmgn gn enb vss vss sg13_hv_nmos w=1u l=0.45u
xmgp gp en vdda vdda sg13_hv_pmos w=1u l=0.4u
xmvcm vcm enb vss vss sg13_hv_nmos w=1u l=0.45u

.ends bias
