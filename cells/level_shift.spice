.subckt level_shift vdda vddl vss in out outb

* input pair
* xna pulls a low when in is high, xnb pulls b low through the driver of in
* when in is low, so no vddl inverter is needed
* hv devices sink 115 uA at 1.08 v, ss, -40 c, so no lv device is used
xna a in vss vss sg13_hv_nmos w=4u l=0.45u
xnb b vddl in vss sg13_hv_nmos w=4u l=0.45u

* latch
* 38 uA at ss, -40 c, 3.0 v, a third of the input device
xpa a b vdda vdda sg13_hv_pmos w=1u l=2u
xpb b a vdda vdda sg13_hv_pmos w=1u l=2u

* vddl-off detector
* with vddl off the stack raises det, which pulls b low and sets out low
* with vddl up the six stacked devices share vdda - vddl, about 0.42 v
* each at 3.6 v and 1.08 v, so the stack draws leakage only
* det charges on subthreshold current, so out falls 0.1 us (ff, 125 c) to
* 70 us (ss, -40 c) after vddl is gone
xpd1 s1 s1 vdda s1 sg13_hv_pmos w=0.5u l=20u
xpd2 s2 s2 s1 s2 sg13_hv_pmos w=0.5u l=20u
xpd3 s3 s3 s2 s3 sg13_hv_pmos w=0.5u l=20u
xpd4 s4 s4 s3 s4 sg13_hv_pmos w=0.5u l=20u
xpd5 s5 s5 s4 s5 sg13_hv_pmos w=0.5u l=20u
xps det vddl s5 s5 sg13_hv_pmos w=0.5u l=20u
xns det vddl vss vss sg13_hv_nmos w=1u l=0.45u
xnr b det vss vss sg13_hv_nmos w=2u l=0.45u

* output buffers, 3 stages each, sized for 2 pf
xia1 a1 a vdda vdda sg13_hv_pmos w=2u l=0.4u
xia1n a1 a vss vss sg13_hv_nmos w=1u l=0.45u
xia2 a2 a1 vdda vdda sg13_hv_pmos w=8u l=0.4u
xia2n a2 a1 vss vss sg13_hv_nmos w=4u l=0.45u
xia3 out a2 vdda vdda sg13_hv_pmos w=32u l=0.4u ng=4
xia3n out a2 vss vss sg13_hv_nmos w=16u l=0.45u ng=2

xib1 b1 b vdda vdda sg13_hv_pmos w=2u l=0.4u
xib1n b1 b vss vss sg13_hv_nmos w=1u l=0.45u
xib2 b2 b1 vdda vdda sg13_hv_pmos w=8u l=0.4u
xib2n b2 b1 vss vss sg13_hv_nmos w=4u l=0.45u
xib3 outb b2 vdda vdda sg13_hv_pmos w=32u l=0.4u ng=4
xib3n outb b2 vss vss sg13_hv_nmos w=16u l=0.45u ng=2

.ends level_shift
