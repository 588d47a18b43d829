.subckt mirror vdda vss a b bfb vo vcm cms ib en enb t0 t1 t2 t3

* real pole
xrm a b vss rppd w=2u l=12.1u                            $ 1.6 kOhm
xcm a vss vss t0 t1 t2 t3 cap_bank c=19.9p

* boosted diode, output stage drains at b
* ib goes straight to the diode inside mirror_ota, and the replica bias below
* mirrors that same diode, so the two cascode lines match by construction
xota vdda vss vcm bfb b gn gp ib en enb mirror_ota

* pmos reference
xbn1 vbp ib vss vss sg13_hv_nmos w=2u l=1u               $ 10 uA
xbp0 vbp vbp vdda vdda sg13_hv_pmos w=4u l=1u

* replica cascode bias, same devices as in mirror_ota
xbp2 vbnc vbp vdda vdda sg13_hv_pmos w=4u l=1u           $ 10 uA
xbn2 vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=1.4u
xbn3 vbpc ib vss vss sg13_hv_nmos w=2u l=1u              $ 10 uA
xbp3 vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=0.9u

* x2 replicas of the output stage, drains matched through the cascodes
xrn repn gn vss vss sg13_hv_nmos w=96u l=1.2u ng=16       $ 136 uA
xrnc vo vbnc repn vss sg13_hv_nmos w=96u l=0.45u ng=8
xrp repp gp vdda vdda sg13_hv_pmos w=192u l=1u ng=16      $ 136 uA
xrpc vo vbpc repp vdda sg13_hv_pmos w=128u l=0.4u ng=16

* common-mode sink, b is held at vcm so no cascode is needed
xcms b cms vss vss sg13_hv_nmos w=24u l=1u ng=2          $ 0.24 mA at cms 1.05 V, gm/ID 4.7

* dump switch, returns the dac current in power-down
xdump b enb vss vss sg13_hv_nmos w=16u l=0.45u ng=2      $ 0.5 mA at 44 mV

* power-down clamps
xsd1 vbp en vdda vdda sg13_hv_pmos w=1u l=0.4u
xsd2 vbnc enb vss vss sg13_hv_nmos w=1u l=0.45u
xsd3 vbpc en vdda vdda sg13_hv_pmos w=1u l=0.4u

* wire loads
xwa a vss cparasitic c=30f
xwb b vss cparasitic c=30f
xwvo vo vss cparasitic c=30f

.ends mirror
