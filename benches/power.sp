txfilter quiescent power
.include cells.inc
.include fixture.inc
xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter

vctl_bias ctl_bias 0 {vddl}
vctl_amp ctl_amp 0 {vddl}
vctl_out ctl_out 0 {vddl}

* idle current from a power-up transient, since a failed operating point falls back silently,
* and the macro's operating point is no longer found from a cold start
.param supply_start=0 dac_start=0
.control
save vdda#branch vddl#branch vdda vddl
tran 10n 4u 0 20n uic
meas tran idda avg i(vdda) from=3.5u to=4u
meas tran iddl avg i(vddl) from=3.5u to=4u
meas tran vdda_level avg v(vdda) from=3.5u to=4u
meas tran vddl_level avg v(vddl) from=3.5u to=4u
let quiescent_mw = -(idda * vdda_level + iddl * vddl_level) * 1e3
let idda_ma = -idda * 1e3
print quiescent_mw idda_ma
echo trim_code = 6
.endc
.end
