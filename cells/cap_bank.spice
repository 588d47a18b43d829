* binary MIM trim bank of unit capacitors, C(code) = c * (0.815 + 0.03135 * code)

.subckt cap_bank p n vss vdda t0 t1 t2 t3 c=7.1p

* The unit is 12.13 um square, 0.2226 pF, which is one step of the c = 7.1p bank. Other
* banks take c / 7.1p units a step, so c = 28.4p draws four and the fixed part rounds to
* 26 steps. Below one unit a step (the halves of the C2 banks) the LSB is drawn as a strip of
* the unit, 12.13 um by 6.07 um.
.param units = {c / 7.1p}

* fixed part
xcf p n cap_cmim w=12.13u l=12.13u m={26 * units}

* binary steps, switch to n
* An off step's bottom plate is tied to p, so the step holds no charge and no node of the
* bank is left to leakage. Left floating, the plates sat near 0 V at the operating point and
* at 1.4 to 2.1 V after a power-up transient (tt), and the two runs' amplitudes differed by
* 0.055%.
xc0 p s0 cap_cmim w=12.13u l={12.13u * min(units, 1)} m={max(units, 1)}
xc1 p s1 cap_cmim w=12.13u l=12.13u m={2 * units}
xc2 p s2 cap_cmim w=12.13u l=12.13u m={4 * units}
xc3 p s3 cap_cmim w=12.13u l=12.13u m={8 * units}

* switch width scales with its step so every bit has the same RC,
* ron * cstep near 0.3 ns at 28.4 pF, zero above 300 MHz
xs0 s0 t0 n vss sg13_hv_nmos w={max(0.5u, 1.4u*c/28.4p)} l=0.45u
xs1 s1 t1 n vss sg13_hv_nmos w={max(1.0u, 2.8u*c/28.4p)} l=0.45u
xs2 s2 t2 n vss sg13_hv_nmos w={max(2.0u, 5.6u*c/28.4p)} l=0.45u ng=2
xs3 s3 t3 n vss sg13_hv_nmos w={max(4.0u, 11.2u*c/28.4p)} l=0.45u ng=4

* ties of the off steps' bottom plates to p, on when their bit is low
* One minimum device a step: it carries only its plate's leakage, 0.2 to 0.4 nA. Its well is at
* vdda, so the body effect raises vth to 0.97 to 1.18 V; at the operating point an on tie has
* 0.45 V of overdrive in the conditioner's banks (p at v_in, tt) and 0.7 to 1.2 V in the
* mirror's (p at the input node; tt, slow, fast), so the plate is held at p.
xk0 s0 t0 p vdda sg13_hv_pmos w=1u l=0.4u
xk1 s1 t1 p vdda sg13_hv_pmos w=1u l=0.4u
xk2 s2 t2 p vdda sg13_hv_pmos w=1u l=0.4u
xk3 s3 t3 p vdda sg13_hv_pmos w=1u l=0.4u

.ends cap_bank
