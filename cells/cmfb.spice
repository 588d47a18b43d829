.subckt cmfb vdda vss vip vin xp xn cms ib en enb

* common-mode sense
* 100 kohm a leg keeps the differential load on v_in at 1% of r1
xrvp vip cmv vss rppd w=1u l=378u
xrvn vin cmv vss rppd w=1u l=378u
xrxp xp cmx vss rppd w=1u l=378u
xrxn xn cmx vss rppd w=1u l=378u

* bias, ib 10 uA in, 10 uA tail
xmnb ib ib vss vss sg13_hv_nmos w=2u l=2u
xmnm pb ib vss vss sg13_hv_nmos w=2u l=2u
xmpb pb pb vdda vdda sg13_hv_pmos w=8u l=2u
* vsd 0.4 v left at ss, 3.0 v
xmpt tail pb vdda vdda sg13_hv_pmos w=8u l=2u

* input pair, cms rises when cmv falls
* 5 uA each, vsg 1.21 v, gm 16 uS, 64 um2 for 0.8 mV sigma across the pair
xmp1 cms cmv tail vdda sg13_hv_pmos w=16u l=4u
xmp2 nd cmx tail vdda sg13_hv_pmos w=16u l=4u

* load
* same current density as a 24u/1u sink at 0.25 mA, so cms idles near
* the sink gate voltage and the dc null holds over corners
* long and in strong inversion to keep its mismatch off the input
xmn3 nd nd vss vss sg13_hv_nmos w=8u l=16u
xmn4 cms nd vss vss sg13_hv_nmos w=8u l=16u

* slew boost
* xmbs pulls cms up at wake-up until it sits about 0.3 v below the
* load diode voltage, then the pair takes over; the low-density replica
* xmn5 sets that margin, so xmbs leaks under 1 na into cms in the loop
xmpr nb pb vdda vdda sg13_hv_pmos w=2u l=2u
xmbr nb nb nr vss sg13_hv_nmos w=4u l=1u
xmn5 nr nr vss vss sg13_hv_nmos w=8u l=4u
xmpbs bd pb vdda vdda sg13_hv_pmos w=32u l=2u
xmbs bd nb cms vss sg13_hv_nmos w=8u l=1u

* loop compensation, 18 pf, ugb 0.5 mhz with the 0.25 mA sinks
* The filter's own poles turn the common-mode loop's phase near 4 MHz, so the
* unity-gain frequency sits a decade below the corner, for 10 dB of gain margin or more.
xcc cms vss cap_cmim w=110u l=110u

* power-down
xmpd1 pb en vdda vdda sg13_hv_pmos w=1u l=0.4u
xmpd2 ib enb vss vss sg13_hv_nmos w=1u l=0.45u
xmpd3 cms enb vss vss sg13_hv_nmos w=1u l=0.45u

.ends cmfb
