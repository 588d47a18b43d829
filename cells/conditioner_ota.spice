.subckt conditioner_ota vdda vss inp inm out gn gp ib en enb pb

* bias lines
xmb0 ib ib vss vss sg13_hv_nmos w=12u l=1u               $ 10 uA in, low density for the tail's vdsat
xmb1 pb ib vss vss sg13_hv_nmos w=12u l=1u              $ 10 uA
xmb2 pb pb vdda vdda sg13_hv_pmos w=4u l=1u              $ 11 uA, reference of the folding sources and the replica lines
xmb3 vcp ib vss vss sg13_hv_nmos w=12u l=1u
xmb4 vcp vcp vdda vdda sg13_hv_pmos w=0.8u l=1u          $ folding nodes 0.45 V below vdda, xm3 and xm4 out of triode
xmb5 vcn pb vdda vdda sg13_hv_pmos w=4u l=1u
xmb6 vcn vcn vss vss sg13_hv_nmos w=0.6u l=2.5u          $ sink drains 80 mV higher, xm9 and xm10 out of triode

* class ab stacks, each a scaled copy of its output device and floating device
xmb7 vbn pb vdda vdda sg13_hv_pmos w=4u l=1u            $ 11 uA
xdn2 vbn vbn dn vss sg13_hv_nmos w=11.44u l=1u           $ 0.44 x floating nmos
xdn1 dn dn vss vss sg13_hv_nmos w=7.14u l=0.5u            $ output nmos / 7, Iq 84 uA at tt
xmb8 vbp ib vss vss sg13_hv_nmos w=12u l=1u             $ 10.6 uA
xdp2 vbp vbp dp vdda sg13_hv_pmos w=70.4u l=1u           $ 0.44 x floating pmos
xdp1 dp dp vdda vdda sg13_hv_pmos w=30.71u l=0.5u        $ output pmos / 7

* output cascode gate, one vgs above an rppd drop
* The drop tracks the bias current, so sn sits near 0.5 V at every corner and both
* xmn and xmnc keep their margin at the x valley.
xmb9 vbc pb vdda vdda sg13_hv_pmos w=4u l=1u            $ 11 uA
xdc2 vbc vbc dc vss sg13_hv_nmos w=14u l=0.45u          $ xmnc at its quiescent density
xrc dc vss vss rppd w=0.5u l=108u                        $ 55 kOhm
xcsc vbc vss cap_cmim w=12u l=12u                       $ 0.22 pF, holds vbc against xmnc's gate current

* input pair, folded
xm1 f1 inm tail vss sg13_hv_nmos w=120u l=0.45u ng=12    $ gm/ID about 15, its gate and drains load x and the fold
xm2 f2 inp tail vss sg13_hv_nmos w=120u l=0.45u ng=12
xmt tail ib vss vss sg13_hv_nmos w=360u l=1u ng=36      $ 284 uA at a third of the density, x down to vcm - 0.52 V
xm3 f1 pb vdda vdda sg13_hv_pmos w=72u l=1u ng=8        $ 193 uA at gm/ID 4.5 for low noise
xm4 f2 pb vdda vdda sg13_hv_pmos w=72u l=1u ng=8
xm5 nl vcp f1 vdda sg13_hv_pmos w=30u l=0.4u ng=3        $ 51 uA branches, gm/ID 8.7 keeps the fold pole high
xm6 gp vcp f2 vdda sg13_hv_pmos w=30u l=0.4u ng=3
xm7 nl vcn n1 vss sg13_hv_nmos w=6u l=0.45u
xm8 gn vcn n2 vss sg13_hv_nmos w=6u l=0.45u
xm9 n1 nl vss vss sg13_hv_nmos w=6u l=0.45u
xm10 n2 nl vss vss sg13_hv_nmos w=6u l=0.45u

* bias line decoupling
xcsn vbn vss cap_cmim w=18u l=18u
xcsp vbp vdda cap_cmim w=18u l=18u

* floating class ab control
* Long channels keep the drain voltage out of the law, so it stays symmetric across
* corners. The widths were set for equal N and P minimum currents at full swing.
xmfp gn vbp gp vdda sg13_hv_pmos w=160u l=1u ng=8       $ 23 uA
xmfn gp vbn gn vss sg13_hv_nmos w=26u l=1u ng=2         $ 28 uA

* output stage, Iq 80 uA at tt
xmn sn gn vss vss sg13_hv_nmos w=50u l=0.5u ng=5         $ half length, half the gate load on the compensated nodes
xmnc out vbc sn vss sg13_hv_nmos w=100u l=0.45u ng=10    $ own gate line, sn 0.4 V lower than on vbn
xmp out gp vdda vdda sg13_hv_pmos w=215u l=0.5u ng=12    $ half length, as xmn

* compensation at the gate nodes, none at out
* The dominant pole sits on gn and gp, so out carries only drain and gate capacitance.
* The rail capacitors are sized at the full-scale peaks, where the on device's gm raises
* the loop's unity gain, and carry the replicas' gate load as well.
* The gp-gn capacitor holds the two gates a fixed step apart at the signal frequency, so
* the floating pair need not move charge between them where the output current crosses
* zero. At 4.4 pF the hand-over left a follower error spike at each crossing and HD3 of
* -46 dBc at 4.5 MHz and slow; 20.9 pF gave -48.6 dBc, 28.5 pF -50.9 dBc and 33.6 pF
* -52.1 dBc there (extracted core), with the loop's margins as before.
xrzn gn gnz vss rppd w=2u l=1.4u                         $ 180 Ohm
xrzp gp gpz vss rppd w=2u l=1.4u
xcn gnz vss cap_cmim w=31u l=31u                         $ 1.45 pF
xcp gpz vdda cap_cmim w=37.2u l=37.2u                    $ 2.1 pF
xcf gp gn cap_cmim w=75u l=75u m=4                       $ 33.6 pF, four pieces at the MIM area limit

* power-down
xpd0 ib enb vss vss sg13_hv_nmos w=1u l=0.45u
xpd2 pb en vdda vdda sg13_hv_pmos w=1u l=0.4u
xpd4 vcp en vdda vdda sg13_hv_pmos w=1u l=0.4u
xpd5 vcn enb vss vss sg13_hv_nmos w=1u l=0.45u
xpd6 vbn enb vss vss sg13_hv_nmos w=1u l=0.45u
xpd7 vbc enb vss vss sg13_hv_nmos w=1u l=0.45u
xpd8 vbp en vdda vdda sg13_hv_pmos w=1u l=0.4u
xpd10 gn enb vss vss sg13_hv_nmos w=2u l=0.45u
xpd11 gp en vdda vdda sg13_hv_pmos w=2u l=0.4u
xpd12 nl enb vss vss sg13_hv_nmos w=1u l=0.45u

.ends conditioner_ota
