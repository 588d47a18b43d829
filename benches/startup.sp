txfilter bias start-up from a supply ramp and from power-down release
.include cells.inc
.param vdd=3.3 vddl=1.2

vddl vddl 0 {vddl}

* a: supply ramps in 200 ns with en already high
vdda_a vdda_a 0 pwl(0 0 200n {vdd})
ven_a en_a_in 0 {vddl}
xbuf_a en_a en_a_in vddl 0 sg13g2_buf_1
xls_a vdda_a vddl 0 en_a ben_a benb_a level_shift
xbias_a vdda_a 0 ben_a benb_a vcm_a ia1 ia2 ia3 ia4 ia5 bias

* b: supply up, en rises at 1 us
vdda_b vdda_b 0 {vdd}
ven_b en_b_in 0 pwl(0 0 1u 0 1.002u {vddl})
xbuf_b en_b en_b_in vddl 0 sg13g2_buf_1
xls_b vdda_b vddl 0 en_b ben_b benb_b level_shift
xbias_b vdda_b 0 ben_b benb_b vcm_b ib1 ib2 ib3 ib4 ib5 bias

* loads: the diode-connected NMOS in which each block receives its bias
vsense_a ia1 da1 0
vsense_b ib1 db1 0
xda1 da1 da1 0 0 sg13_hv_nmos w=2u l=1u
xda2 ia2 ia2 0 0 sg13_hv_nmos w=2u l=1u
xda3 ia3 ia3 0 0 sg13_hv_nmos w=2u l=1u
xda4 ia4 ia4 0 0 sg13_hv_nmos w=2u l=1u
xda5 ia5 ia5 0 0 sg13_hv_nmos w=2u l=1u
xdb1 db1 db1 0 0 sg13_hv_nmos w=2u l=1u
xdb2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=1u
xdb3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=1u
xdb4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=1u
xdb5 ib5 ib5 0 0 sg13_hv_nmos w=2u l=1u
cvcm_a vcm_a 0 0.5p
cvcm_b vcm_b 0 0.5p

.control
save vsense_a#branch vsense_b#branch
tran 2n 4u 0 2n
meas tran ia_final avg i(vsense_a) from=3.5u to=4u
meas tran ib_final avg i(vsense_b) from=3.5u to=4u
let level_a = 0.95 * ia_final
let level_b = 0.95 * ib_final
meas tran ta when i(vsense_a)=$&level_a rise=last
meas tran tb when i(vsense_b)=$&level_b rise=last
let ramp_us = ta * 1e6
let release_us = (tb - 1u) * 1e6
let bias_us = ramp_us
if release_us > ramp_us
  let bias_us = release_us
end
print ramp_us release_us bias_us
.endc
.end
