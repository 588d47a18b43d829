* binary MIM trim bank, C(code) = c * (0.80 + 0.03135 * code)

.subckt cap_bank p n vss t0 t1 t2 t3 c=10p

* fixed part, 0.80 of nominal
xcf p n cap_cmim w={sqrt(0.80*c/1.5e-3)} l={sqrt(0.80*c/1.5e-3)}

* binary steps, switch to n
xc0 p s0 cap_cmim w={sqrt(0.03135*c/1.5e-3)} l={sqrt(0.03135*c/1.5e-3)}
xc1 p s1 cap_cmim w={sqrt(0.0627*c/1.5e-3)} l={sqrt(0.0627*c/1.5e-3)}
xc2 p s2 cap_cmim w={sqrt(0.1254*c/1.5e-3)} l={sqrt(0.1254*c/1.5e-3)}
xc3 p s3 cap_cmim w={sqrt(0.2508*c/1.5e-3)} l={sqrt(0.2508*c/1.5e-3)}

* switch width scales with its step so every bit has the same RC,
* ron * cstep near 0.3 ns at 28.3 pF, zero above 300 MHz
xs0 s0 t0 n vss sg13_hv_nmos w={max(0.5u, 1.4u*c/28.3p)} l=0.45u
xs1 s1 t1 n vss sg13_hv_nmos w={max(1.0u, 2.8u*c/28.3p)} l=0.45u
xs2 s2 t2 n vss sg13_hv_nmos w={max(2.0u, 5.6u*c/28.3p)} l=0.45u ng=2
xs3 s3 t3 n vss sg13_hv_nmos w={max(4.0u, 11.2u*c/28.3p)} l=0.45u ng=4

.ends cap_bank
