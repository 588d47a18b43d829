txfilter two-tone IM3, 1.9 and 2.1 MHz at half full scale each
.include cells.inc
.include fixture.inc
xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 txfilter
.param itone1=0.125m ftone1=1.9meg itone2=0.125m ftone2=2.1meg

vctl_bias ctl_bias 0 {vddl}
vctl_amp ctl_amp 0 {vddl}
vctl_out ctl_out 0 {vddl}

.include trim.inc

* 2 us to settle, then 10 us holding whole periods of both tones
.control
option klu
tran 4n 12u 0 4n
meas tran vin_max max v(xdut.vip) from=2u to=12u
meas tran vin_min min v(xdut.vip) from=2u to=12u
meas tran x_max max v(xdut.xp) from=2u to=12u
meas tran x_min min v(xdut.xp) from=2u to=12u
meas tran out_min min v(outp) from=2u to=12u
let iout = vmix_n#branch - vmix_p#branch
wrdata im3_out.txt iout
.endc
.end
