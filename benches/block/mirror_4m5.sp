mirror block testbench: 4.5 MHz tone into the conditioner's input load, hd3 of the replica current

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/cap_bank.spice
.include ../../cells/mode_bank.spice
.include ../../cells/bias.spice
.include ../../cells/mirror_ota.spice
.include ../../cells/mirror.spice
.options method=gear reltol=1e-4 rshunt=1e10
.temp 27
.param vsup=3.3 level=1 code=5 follow=1

* supplies, enables and trim code
vdda vdda 0 {vsup}
ven en 0 {vsup}
venb enb 0 0
vt0 t0 0 {vsup*(code-2*floor(code/2))}
vt1 t1 0 {vsup*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vsup*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vsup*floor(code/8)}

* wide 0, gain 0
vwd wd 0 0
vwdb wdb 0 {vsup}
vg0 g0 0 0
vg0b g0b 0 {vsup}
vg1 g1 0 0
vg1b g1b 0 {vsup}

vcms cms 0 1.0

* bias and vcm from the macro's own bias block; the other outputs see a diode each
xbias vdda 0 en enb vcm ib ib2 ib3 ib4 ib5 bias
xd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=1u
xd3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=1u
xd4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=1u
xd5 ib5 ib5 0 0 sg13_hv_nmos w=2u l=1u

* dac model, full scale is 0.25 mA peak on the 0.25 mA common mode
idac 0 a dc 0.25m sin(0.25m {0.25m*level} 4.5meg)
rdac a 0 200k noisy=0
cdac a 0 1p

xm vdda 0 a b b vo vcm cms ib en enb t0 t1 t2 t3 wd wdb g0 g0b g1 g1b mirror

* conditioner input: R1 to X, C1, and C2 with R2 to vcm; X follows the C2 R2 node as the
* conditioner's follower holds it (follow=1), or stays at vcm (follow=0)
* The load returns to a buffered copy of vcm, because one side alone would load the bias
* block's vcm with its R1 and R2 currents, which cancel between the chain's two sides.
vmeas vo vi 0
xr1 vi x 0 rppd w=2u l=6.7u
xc1 vi 0 0 vdda t0 t1 t2 t3 cap_bank c=28.4p
xc2 vi pp 0 vdda t0 t1 t2 t3 cap_bank c=7.1p
xr2 pp vref 0 rppd w=1u l=21.5u
eref vref 0 vcm 0 1
ex x vref pp vref {follow}

.control
set num_threads=1
save vo vi b a vcm x i(vmeas) @n.xm.xota.xon.nsg13_hv_nmos[ids] @n.xm.xota.xop.nsg13_hv_pmos[ids]
save @n.xm.xrn.nsg13_hv_nmos[vds] @n.xm.xrn.nsg13_hv_nmos[vdss] @n.xm.xrnc.nsg13_hv_nmos[vds] @n.xm.xrnc.nsg13_hv_nmos[vdss]
save @n.xm.xrp.nsg13_hv_pmos[vds] @n.xm.xrp.nsg13_hv_pmos[vdss] @n.xm.xrpc.nsg13_hv_pmos[vds] @n.xm.xrpc.nsg13_hv_pmos[vdss]

* cms that nulls the dc output current
dc vcms 0.6 1.4 0.005
meas dc cms0 when i(vmeas)=0
if cms0 < 0.61
  echo FAIL cms search
  quit 1
end
alter vcms dc = $&cms0

op
print v(vcm) v(b) v(vi) @n.xm.xota.xon.nsg13_hv_nmos[ids] @n.xm.xota.xop.nsg13_hv_pmos[ids] -i(vdda)

* 2 us to settle, then 18 whole periods
tran 0.5n 6u 2u 0.5n
let sat_rn = abs(@n.xm.xrn.nsg13_hv_nmos[vds]) - abs(@n.xm.xrn.nsg13_hv_nmos[vdss])
let sat_rnc = abs(@n.xm.xrnc.nsg13_hv_nmos[vds]) - abs(@n.xm.xrnc.nsg13_hv_nmos[vdss])
let sat_rp = abs(@n.xm.xrp.nsg13_hv_pmos[vds]) - abs(@n.xm.xrp.nsg13_hv_pmos[vdss])
let sat_rpc = abs(@n.xm.xrpc.nsg13_hv_pmos[vds]) - abs(@n.xm.xrpc.nsg13_hv_pmos[vdss])
let ion = @n.xm.xota.xon.nsg13_hv_nmos[ids]
let iop = -@n.xm.xota.xop.nsg13_hv_pmos[ids]
meas tran margin_rn min sat_rn
meas tran margin_rnc min sat_rnc
meas tran margin_rp min sat_rp
meas tran margin_rpc min sat_rpc
meas tran vi_min min v(vi)
meas tran vi_max max v(vi)
meas tran ion_min min ion
meas tran ion_max max ion
meas tran iop_min min iop
meas tran iop_max max iop
meas tran vb_min min v(b)
meas tran vb_max max v(b)
linearize i(vmeas)
let n = length(time) - 1
let last = n - 1
let t = time[0,last]
let y = i(vmeas)[0,last]
let c1 = 2*mean(y*cos(2*pi*4.5meg*t))
let s1 = 2*mean(y*sin(2*pi*4.5meg*t))
let c3 = 2*mean(y*cos(2*pi*13.5meg*t))
let s3 = 2*mean(y*sin(2*pi*13.5meg*t))
let amp_ma = 1e3*sqrt(c1^2 + s1^2)
let hd3_dbc = db(sqrt(c3^2 + s3^2)/sqrt(c1^2 + s1^2))
print amp_ma hd3_dbc
.endc
.end
