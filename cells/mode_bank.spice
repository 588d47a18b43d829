* trim bank of two halves, the second switched out in the wide mode

.subckt mode_bank p n vss vdda t0 t1 t2 t3 wd wdb c=7.1p wide=3.55p switch=11.2u

* half in both modes
xstay p n vss vdda t0 t1 t2 t3 cap_bank c={wide}

* half of the default mode, its bottom node h switched to n
xhalf p h vss vdda t0 t1 t2 t3 cap_bank c={c - wide}

* The switch is in series with this half. Its ron is 1.4 kOhm um with n at vss and 3.05 kOhm um
* with n at the p node (tt), so ron x C is about 0.2 ns in C1 and C_M and 0.5 ns in C2. A
* smaller C2 switch moved the default mode's corner by its resistance as much as a larger one
* did by its junctions on the p node.
xsw h wdb n vss sg13_hv_nmos w={switch} l=0.45u ng={max(1, floor(switch / 11.2u + 0.5))}

* In the wide mode h is tied to p, so the half holds no charge and none of its plates floats.
* The tie is a pair of minimum devices, because p sits near 1.5 V in the conditioner, where an
* nmos has the overdrive, and up to 2.3 V in the mirror, where a pmos has it; it carries only
* leakage, as the trim steps' own ties do.
xtn h wd p vss sg13_hv_nmos w=1u l=0.45u
xtp h wdb p vdda sg13_hv_pmos w=1u l=0.4u

.ends mode_bank
