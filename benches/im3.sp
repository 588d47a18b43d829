txfilter two-tone IM3, 1.9 and 2.1 MHz at half full scale each
.include cells.inc
.include fixture.inc
xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter
.param itone1=0.125m ftone1=1.9meg itone2=0.125m ftone2=2.1meg

vctl_bias ctl_bias 0 {vddl}
vctl_amp ctl_amp 0 {vddl}
vctl_out ctl_out 0 {vddl}

.include trim.inc

* 2 us to settle, then 10 us holding whole periods of both tones
* KLU is left out: the operating point comes from the default solver, and a switch in one run
* has crashed ngspice
.control
save vmix_p#branch vmix_n#branch xdut.vip xdut.xp outp
save @n.xdut.xmirror_p.xrn.nsg13_hv_nmos[vds] @n.xdut.xmirror_p.xrn.nsg13_hv_nmos[vdss] @n.xdut.xmirror_p.xrnc.nsg13_hv_nmos[vds] @n.xdut.xmirror_p.xrnc.nsg13_hv_nmos[vdss] @n.xdut.xmirror_p.xrp.nsg13_hv_pmos[vds] @n.xdut.xmirror_p.xrp.nsg13_hv_pmos[vdss] @n.xdut.xmirror_p.xrpc.nsg13_hv_pmos[vds] @n.xdut.xmirror_p.xrpc.nsg13_hv_pmos[vdss] @n.xdut.xmirror_n.xrn.nsg13_hv_nmos[vds] @n.xdut.xmirror_n.xrn.nsg13_hv_nmos[vdss] @n.xdut.xmirror_n.xrnc.nsg13_hv_nmos[vds] @n.xdut.xmirror_n.xrnc.nsg13_hv_nmos[vdss] @n.xdut.xmirror_n.xrp.nsg13_hv_pmos[vds] @n.xdut.xmirror_n.xrp.nsg13_hv_pmos[vdss] @n.xdut.xmirror_n.xrpc.nsg13_hv_pmos[vds] @n.xdut.xmirror_n.xrpc.nsg13_hv_pmos[vdss]
save @n.xdut.xmirror_p.xrpc.nsg13_hv_pmos[ids] @n.xdut.xmirror_p.xrpc1.nsg13_hv_pmos[ids] @n.xdut.xmirror_p.xrpc2.nsg13_hv_pmos[ids] @n.xdut.xmirror_p.xrpc3.nsg13_hv_pmos[ids] @n.xdut.xmirror_p.xrnc.nsg13_hv_nmos[ids] @n.xdut.xmirror_p.xrnc1.nsg13_hv_nmos[ids] @n.xdut.xmirror_p.xrnc2.nsg13_hv_nmos[ids] @n.xdut.xmirror_p.xrnc3.nsg13_hv_nmos[ids] @n.xdut.xmirror_n.xrpc.nsg13_hv_pmos[ids] @n.xdut.xmirror_n.xrpc1.nsg13_hv_pmos[ids] @n.xdut.xmirror_n.xrpc2.nsg13_hv_pmos[ids] @n.xdut.xmirror_n.xrpc3.nsg13_hv_pmos[ids] @n.xdut.xmirror_n.xrnc.nsg13_hv_nmos[ids] @n.xdut.xmirror_n.xrnc1.nsg13_hv_nmos[ids] @n.xdut.xmirror_n.xrnc2.nsg13_hv_nmos[ids] @n.xdut.xmirror_n.xrnc3.nsg13_hv_nmos[ids]
tran 4n 12u 0 4n
meas tran vin_max max v(xdut.vip) from=2u to=12u
meas tran vin_min min v(xdut.vip) from=2u to=12u
meas tran x_max max v(xdut.xp) from=2u to=12u
meas tran x_min min v(xdut.xp) from=2u to=12u
meas tran out_min min v(outp) from=2u to=12u
let iout = vmix_n#branch - vmix_p#branch
wrdata im3_out.txt iout
* each mirror side sources its P replicas' drain current and sinks its N replicas', four groups each
let mirror_p = @n.xdut.xmirror_p.xrpc.nsg13_hv_pmos[ids] + @n.xdut.xmirror_p.xrpc1.nsg13_hv_pmos[ids] + @n.xdut.xmirror_p.xrpc2.nsg13_hv_pmos[ids] + @n.xdut.xmirror_p.xrpc3.nsg13_hv_pmos[ids] - @n.xdut.xmirror_p.xrnc.nsg13_hv_nmos[ids] - @n.xdut.xmirror_p.xrnc1.nsg13_hv_nmos[ids] - @n.xdut.xmirror_p.xrnc2.nsg13_hv_nmos[ids] - @n.xdut.xmirror_p.xrnc3.nsg13_hv_nmos[ids]
let mirror_n = @n.xdut.xmirror_n.xrpc.nsg13_hv_pmos[ids] + @n.xdut.xmirror_n.xrpc1.nsg13_hv_pmos[ids] + @n.xdut.xmirror_n.xrpc2.nsg13_hv_pmos[ids] + @n.xdut.xmirror_n.xrpc3.nsg13_hv_pmos[ids] - @n.xdut.xmirror_n.xrnc.nsg13_hv_nmos[ids] - @n.xdut.xmirror_n.xrnc1.nsg13_hv_nmos[ids] - @n.xdut.xmirror_n.xrnc2.nsg13_hv_nmos[ids] - @n.xdut.xmirror_n.xrnc3.nsg13_hv_nmos[ids]
let imirror = mirror_p - mirror_n
wrdata im3_mirror.txt imirror
* saturation margin, |vds| - |vdsat|, of the mirror replicas and their cascodes, both sides;
* the output replicas sit in the extracted conditioner, whose devices are renumbered, so only
* the output's lowest voltage is printed for them
let sat0 = abs(@n.xdut.xmirror_p.xrn.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmirror_p.xrn.nsg13_hv_nmos[vdss])
let sat1 = abs(@n.xdut.xmirror_p.xrnc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmirror_p.xrnc.nsg13_hv_nmos[vdss])
let sat2 = abs(@n.xdut.xmirror_p.xrp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmirror_p.xrp.nsg13_hv_pmos[vdss])
let sat3 = abs(@n.xdut.xmirror_p.xrpc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmirror_p.xrpc.nsg13_hv_pmos[vdss])
let sat4 = abs(@n.xdut.xmirror_n.xrn.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmirror_n.xrn.nsg13_hv_nmos[vdss])
let sat5 = abs(@n.xdut.xmirror_n.xrnc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmirror_n.xrnc.nsg13_hv_nmos[vdss])
let sat6 = abs(@n.xdut.xmirror_n.xrp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmirror_n.xrp.nsg13_hv_pmos[vdss])
let sat7 = abs(@n.xdut.xmirror_n.xrpc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmirror_n.xrpc.nsg13_hv_pmos[vdss])
wrdata im3_sat.txt sat0 sat1 sat2 sat3 sat4 sat5 sat6 sat7
.endc
.end
