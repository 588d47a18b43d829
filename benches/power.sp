txfilter quiescent power
.include cells.inc
.include fixture.inc
xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter

vctl_bias ctl_bias 0 {vddl}
vctl_amp ctl_amp 0 {vddl}
vctl_out ctl_out 0 {vddl}

* idle current from a transient, since a failed operating point falls back silently
.control
save vdda#branch vddl#branch vdda vddl
tran 10n 2u 0 20n
meas tran idda avg i(vdda) from=1.5u to=2u
meas tran iddl avg i(vddl) from=1.5u to=2u
let vdda_level = v(vdda)
let vddl_level = v(vddl)
let quiescent_mw = -(idda * vdda_level[0] + iddl * vddl_level[0]) * 1e3
let idda_ma = -idda * 1e3
print quiescent_mw idda_ma
echo trim_code = 6
.endc
.end
