.subckt mirror_ota vdda vss inp inm out gn gp ib en enb

* bias reference
xbn0 ib ib vss vss sg13_hv_nmos w=2u l=1u                $ 10 uA diode
xbn1 vbp ib vss vss sg13_hv_nmos w=2u l=1u               $ 10 uA into the pmos reference
xbp0 vbp vbp vdda vdda sg13_hv_pmos w=4u l=1u            $ vsg 1.06 V

* cascode bias
* diodes of small w/l (vdsat 0.5 V) hold each cascode source about 0.5 V from its rail
xbp1 vbnc vbp vdda vdda sg13_hv_pmos w=4u l=1u           $ 10 uA
xbn2 vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=1.4u
xbn3 vbpc ib vss vss sg13_hv_nmos w=2u l=1u              $ 10 uA
xbp2 vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=0.9u

* input pair and tail
xtail tail ib vss vss sg13_hv_nmos w=8u l=1u             $ 35 uA
xin1 fold1 inp tail vss sg13_hv_nmos w=16u l=0.45u ng=2  $ gm/ID 17, 0.3 mS
xin2 fold2 inm tail vss sg13_hv_nmos w=16u l=0.45u ng=2

* folded cascode
xps1 fold1 vbp vdda vdda sg13_hv_pmos w=12u l=1u ng=2    $ 31 uA
xps2 fold2 vbp vdda vdda sg13_hv_pmos w=12u l=1u ng=2
xpc1 gp vbpc fold1 vdda sg13_hv_pmos w=4u l=0.4u         $ 14 uA
xpc2 mirrorp vbpc fold2 vdda sg13_hv_pmos w=4u l=0.4u
xnc1 gn vbnc sink1 vss sg13_hv_nmos w=2u l=0.45u
xnc2 mirrorn vbnc sink2 vss sg13_hv_nmos w=2u l=0.45u
xns1 sink1 mirrorn vss vss sg13_hv_nmos w=2u l=1u        $ wide-swing mirror
xns2 sink2 mirrorn vss vss sg13_hv_nmos w=2u l=1u

* floating class A/B control, 6 to 8 uA per device
xfn gp vabn gn vss sg13_hv_nmos w=2u l=0.45u
xfp gn vabp gp vdda sg13_hv_pmos w=4u l=0.4u

* matching floating pair in the mirror branch
xfn2 mirrorp vabn mirrorn vss sg13_hv_nmos w=2u l=0.45u
xfp2 mirrorn vabp mirrorp vdda sg13_hv_pmos w=4u l=0.4u

* class A/B bias loops, one seventh of the output devices at 10 uA sets Iq near 70 uA
xabp vabn vbp vdda vdda sg13_hv_pmos w=4u l=1u           $ 10 uA
xabn2 vabn vabn abn vss sg13_hv_nmos w=4u l=0.45u
xabn1 abn abn vss vss sg13_hv_nmos w=6.86u l=1.2u
xabn vabp ib vss vss sg13_hv_nmos w=2u l=1u              $ 10 uA
xabp2 vabp vabp abp vdda sg13_hv_pmos w=8u l=0.4u
xabp1 abp abp vdda vdda sg13_hv_pmos w=13.72u l=1u

* output stage, Iq 68 uA, 0.3 mA peak each way
* the spread of gmn + gmp over the swing, divided by the loop gain at 6 MHz, sets hd3
* The lengths are twice what speed needs, because the replica ratio, and so the chain
* gain, rests on the match of these devices with the replicas in the mirror.
xon outn gn vss vss sg13_hv_nmos w=48u l=1.2u ng=8       $ gm/ID 10, vds 0.52 V
xop outp gp vdda vdda sg13_hv_pmos w=96u l=1u ng=8       $ gm/ID 8, vsd 0.49 V
xonc out vbnc outn vss sg13_hv_nmos w=48u l=0.45u ng=4   $ wide, so outn drops little at 0.3 mA
xopc out vbpc outp vdda sg13_hv_pmos w=64u l=0.4u ng=8

* miller compensation
* the series 2 kOhm moves the zero to the left half plane, 5 deg more margin at 0.5 mA input
xccn millern gn cap_cmim w=10u l=10u                     $ 0.15 pF
xccp millerp gp cap_cmim w=10u l=10u
xrzn out millern vss rppd w=1u l=8u
xrzp out millerp vss rppd w=1u l=8u

* power-down clamps
xsd1 ib enb vss vss sg13_hv_nmos w=1u l=0.45u
xsd2 vbp en vdda vdda sg13_hv_pmos w=1u l=0.4u
xsd3 vbnc enb vss vss sg13_hv_nmos w=1u l=0.45u
xsd4 vbpc en vdda vdda sg13_hv_pmos w=1u l=0.4u
xsd5 gn enb vss vss sg13_hv_nmos w=2u l=0.45u
xsd6 gp en vdda vdda sg13_hv_pmos w=2u l=0.4u
xsd7 vabn enb vss vss sg13_hv_nmos w=1u l=0.45u
xsd8 vabp en vdda vdda sg13_hv_pmos w=1u l=0.4u

* wire loads
xwgn gn vss cparasitic c=20f
xwgp gp vss cparasitic c=20f
xwout out vss cparasitic c=20f

.ends mirror_ota
