.subckt mirror_ota vdda vss inp inm out gn gp ib vbp casn casp en enb

* bias reference
xbn0 ib ib vss vss sg13_hv_nmos w=2u l=1u                $ 10 uA diode
xbn1 vbp ib vss vss sg13_hv_nmos w=2u l=1u               $ 10 uA into the pmos reference
xbp0 vbp vbp vdda vdda sg13_hv_pmos w=4u l=1u            $ vsg 1.06 V

* folded cascode bias
* diodes of small w/l (vdsat 0.5 V) hold each cascode source about 0.5 V from its rail.
* The output cascodes take casn and casp from the mirror instead.
xbp1 vbnc vbp vdda vdda sg13_hv_pmos w=4u l=1u           $ 10 uA
xbn2 vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=1.4u
xbn3 vbpc ib vss vss sg13_hv_nmos w=2u l=1u              $ 10 uA
xbp2 vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=0.9u

* input pair and tail
* The error at b that pushes the output stage's gate charge through gm1 reaches the
* mirror input through C_M, so gm1 over the gate capacitance sets the mirror's im3.
xtail tail ib vss vss sg13_hv_nmos w=16u l=1u ng=2       $ 70 uA
xin1 fold1 inp tail vss sg13_hv_nmos w=32u l=0.45u ng=4  $ gm/ID 17, 0.6 mS
xin2 fold2 inm tail vss sg13_hv_nmos w=32u l=0.45u ng=4

* folded cascode
xps1 fold1 vbp vdda vdda sg13_hv_pmos w=19u l=1u ng=2    $ 49 uA
xps2 fold2 vbp vdda vdda sg13_hv_pmos w=19u l=1u ng=2
xpc1 gp vbpc fold1 vdda sg13_hv_pmos w=4u l=0.4u         $ 14 uA
xpc2 mirrorp vbpc fold2 vdda sg13_hv_pmos w=4u l=0.4u
xnc1 gn vbnc sink1 vss sg13_hv_nmos w=2u l=0.45u
xnc2 mirrorn vbnc sink2 vss sg13_hv_nmos w=2u l=0.45u
* wide-swing mirror
* short, because this path carries half the signal and its poles set the gain margin
xns1 sink1 mirrorn vss vss sg13_hv_nmos w=1u l=0.5u
xns2 sink2 mirrorn vss vss sg13_hv_nmos w=1u l=0.5u

* floating class A/B control, 6 to 8 uA per device
xfn gp vabn gn vss sg13_hv_nmos w=2u l=0.45u
xfp gn vabp gp vdda sg13_hv_pmos w=4u l=0.4u

* matching floating pair in the mirror branch
xfn2 mirrorp vabn mirrorn vss sg13_hv_nmos w=2u l=0.45u
xfp2 mirrorn vabp mirrorp vdda sg13_hv_pmos w=4u l=0.4u

* class A/B bias loops, one ninth of the output devices at 10 uA sets Iq near 90 uA
xabp vabn vbp vdda vdda sg13_hv_pmos w=4u l=1u           $ 10 uA
xabn2 vabn vabn abn vss sg13_hv_nmos w=4u l=0.45u
xabn1 abn abn vss vss sg13_hv_nmos w=3.737u l=2u
xabn vabp ib vss vss sg13_hv_nmos w=2u l=1u              $ 10 uA
xabp2 vabp vabp abp vdda sg13_hv_pmos w=8u l=0.4u
xabp1 abp abp vdda vdda sg13_hv_pmos w=7.473u l=1.05u

* output stage, Iq 90 uA, 0.3 mA peak each way
* The gate charge of these devices and of the replicas is what the first stage must deliver
* at 2 MHz, so the gate area is kept low. The units are longer than that alone would ask,
* because the gain steps' matching rests on them (2.3 times the N and 1.5 times the P gate area
* of the 0.85 and 0.7 um fingers before the steps).
xon outn gn vss vss sg13_hv_nmos w=33.63u l=2u ng=59    $ 59 units, gm/ID 6, long for the gain steps' matching
xop outp gp vdda vdda sg13_hv_pmos w=67.26u l=1.05u ng=59 $ 59 units, gm/ID 6
xonc out casn outn vss sg13_hv_nmos w=70.8u l=0.675u ng=12 $ long for the replica's output resistance
xopc out casp outp vdda sg13_hv_pmos w=62.93u l=0.4u ng=8  $ short and wide, so the output PMOS keeps its vsd at peak current

* miller compensation
* The 4 kOhm puts the zero near 400 MHz. The gp-gn capacitor hands the fast gp path to gn
* above the loop crossing, so the slower mirror path costs less gain margin.
* 0.1 pF rather than 0.22: the gain steps' longer units slowed the loop, and the model's
* second-order fit of the mirror then missed its 0.3 dB at slow (0.32 dB with 0.15 pF).
xccn millern gn cap_cmim w=8u l=8u                       $ 0.1 pF
xccp millerp gp cap_cmim w=8u l=8u
xrzn out millern vss rppd w=1u l=16u                     $ 4 kOhm
xrzp out millerp vss rppd w=1u l=16u

* The gp-gn capacitor also ties the two gates together at the signal frequency, so the
* floating class A/B pair no longer carries the gates' charge from one node to the other.
* Its gm moves with the swing, and at 1.7 pF the error it left at b gave -54 dBc of HD3 at
* 4.5 MHz and slow; 10 pF gives -65 dBc with no change of the loop margins.
xcf gp gn cap_cmim w=83u l=83u                           $ 10.1 pF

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
