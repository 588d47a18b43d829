mirror block testbench: dc gain, a to vo transfer, 2 MHz full-scale tone, supply current

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/cap_bank.spice
.include ../../cells/mode_bank.spice
.include ../../cells/mirror_ota.spice
.include ../../cells/mirror.spice
.options method=gear reltol=1e-4
.param vsup=3.3

* supplies and controls
vdda vdda 0 {vsup}
vcm vcm 0 {vsup/2}
ven en 0 {vsup}
venb enb 0 0
vt0 t0 0 0
vt1 t1 0 {vsup}
vt2 t2 0 {vsup}
vt3 t3 0 0

* wide 0, gain 0
vwd wd 0 0
vwdb wdb 0 {vsup}
vg0 g0 0 0
vg0b g0b 0 {vsup}
vg1 g1 0 0
vg1b g1b 0 {vsup}

iib 0 ib 10u
vcms cms 0 1.0

* dac model
idac 0 a dc 0.25m ac 1 sin(0.25m 0.25m 2meg)
rdac a 0 200k
cdac a 0 1p

* v_in stand-in
vmeas vo vin 0
vin vin 0 {vsup/2}

xm vdda 0 a b b vo vcm cms ib en enb t0 t1 t2 t3 wd wdb g0 g0b g1 g1b mirror

.control
set num_threads=1

* cms that nulls the dc output current at 0.25 mA input
dc vcms 0.7 1.3 0.005
meas dc cms0 when i(vmeas)=0
if cms0 < 0.71
  echo FAIL cms search
  quit 1
end
alter vcms dc = $&cms0

* quiescent point
op
let iq_vdda = -i(vdda)
let iq_n = @n.xm.xota.xon.nsg13_hv_nmos[ids]
let iq_p = @n.xm.xota.xop.nsg13_hv_pmos[ids]
let vdd_value = v(vdda)
set vdd_set = "$&vdd_value"
print iq_vdda iq_n iq_p v(a) v(b) v(xm.gn) v(xm.gp)
print v(xm.xota.outn) v(xm.repn) v(xm.xota.outp) v(xm.repp)

* dc gain, slope of the vo current against the dac current and against the R_M current
* the dac's own 200 kOhm takes about 0.8% of the input, so both slopes are printed
dc idac 0 0.5m 5u
let rmv = v(a)-v(b)
meas dc iout0 find i(vmeas) at=0
meas dc iout5 find i(vmeas) at=0.5m
meas dc rmv0 find rmv at=0
meas dc rmv5 find rmv at=0.5m
meas dc va0 find v(a) at=0
meas dc va5 find v(a) at=0.5m
let rm = (rmv5 - rmv0)/(0.5m - (va5 - va0)/200k)
let g_dac = (iout5 - iout0)/0.5m
let g_rm = (iout5 - iout0)*rm/(rmv5 - rmv0)
let slope_rm = deriv(i(vmeas))*rm/deriv(rmv)
meas dc slope_rm_min min slope_rm from=10u to=490u
meas dc slope_rm_max max slope_rm from=10u to=490u
meas dc vb_min min v(b)
meas dc vb_max max v(b)
print rm g_dac g_rm slope_rm_min slope_rm_max vb_min vb_max

* a to vo transfer against a single pole at the measured corner
ac dec 40 100k 1g
let hdb = db(i(vmeas))
meas ac h_lf find hdb at=100k
let h3 = h_lf - 3.0103
meas ac f3db when hdb=h3
let ideal = h_lf - 10*log10(1 + (frequency/f3db)^2)
let dev = hdb - ideal
meas ac peak_db max dev from=100k to=60meg
meas ac droop_60m find dev at=60meg
print h_lf f3db peak_db droop_60m

* 2 MHz full-scale tone, dft over ten periods after 1 us
tran 0.5n 6u 1u
meas tran vb_pk max v(b) from=1u
meas tran vb_nk min v(b) from=1u
meas tran va_pk max v(a) from=1u
meas tran va_nk min v(a) from=1u
meas tran io_pk max i(vmeas) from=1u
meas tran io_nk min i(vmeas) from=1u
meas tran idd_avg avg i(vdda) from=1u to=6u
print vb_pk vb_nk va_pk va_nk io_pk io_nk idd_avg
linearize i(vmeas)
let last = length(time) - 2
let t = time[0,last]
let x = i(vmeas)[0,last]
let c1 = 2*mean(x*cos(2*pi*2meg*t))
let s1 = 2*mean(x*sin(2*pi*2meg*t))
let c2 = 2*mean(x*cos(2*pi*4meg*t))
let s2 = 2*mean(x*sin(2*pi*4meg*t))
let c3 = 2*mean(x*cos(2*pi*6meg*t))
let s3 = 2*mean(x*sin(2*pi*6meg*t))
let fund = sqrt(c1^2 + s1^2)
let hd2 = db(sqrt(c2^2 + s2^2)/fund)
let hd3 = db(sqrt(c3^2 + s3^2)/fund)
print fund hd2 hd3

* power-down with the dac still sourcing 0.5 mA
alter ven dc = 0
alter venb dc = $vdd_set
alter vcms dc = 0
alter @idac[sin] = [ 0.5m 0 2meg ]
tran 1n 2u
meas tran ipd find i(vdda) at=2u
meas tran va_pd find v(a) at=2u
meas tran vb_pd find v(b) at=2u
meas tran io_pd find i(vmeas) at=2u
let ipd_vdda = -ipd
print ipd_vdda va_pd vb_pd io_pd

.endc
.end
