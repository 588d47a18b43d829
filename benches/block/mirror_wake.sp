mirror block testbench: power-up from en with the dac at its 0.25 mA common mode, and vo compliance

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/cap_bank.spice
.include ../../cells/mode_bank.spice
.include ../../cells/mirror_ota.spice
.include ../../cells/mirror.spice
.options method=gear reltol=1e-4
.param vsup=3.3

* supplies and controls, enable rises at 0.2 us with 2 ns edges
vdda vdda 0 {vsup}
vcm vcm 0 {vsup/2}
ven en 0 dc {vsup} pwl(0 0 0.2u 0 0.202u {vsup})
venb enb 0 dc 0 pwl(0 {vsup} 0.2u {vsup} 0.202u 0)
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
idac 0 a dc 0.25m
rdac a 0 200k
cdac a 0 1p

* v_in stand-in
vmeas vo vin 0
vin vin 0 {vsup/2}

xm vdda 0 a b b vo vcm cms ib en enb t0 t1 t2 t3 wd wdb g0 g0b g1 g1b mirror

.control
set num_threads=1

dc vcms 0.7 1.3 0.005
meas dc cms0 when i(vmeas)=0
if cms0 < 0.71
  echo FAIL cms search
  quit 1
end
alter vcms dc = $&cms0

* vo compliance: output current against v_in at 0, 0.25 and 0.5 mA input, v_in at
* vcm and 0.6 V either side
op
let v_mid = v(vcm)
let v_lo = v_mid - 0.6
let v_hi = v_mid + 0.6
let sweep_lo = v_mid - 0.7
let sweep_hi = v_mid + 0.7
set vmid = "$&v_mid"
set vlo = "$&v_lo"
set vhi = "$&v_hi"
set sweep_lo = "$&sweep_lo"
set sweep_hi = "$&sweep_hi"
foreach iin 0 0.25m 0.5m
  alter idac dc = $iin
  dc vin $sweep_lo $sweep_hi 0.01
  meas dc io_lo find i(vmeas) at=$vlo
  meas dc io_mid find i(vmeas) at=$vmid
  meas dc io_hi find i(vmeas) at=$vhi
  let rel_lo = 100*(io_lo - io_mid)/0.5m
  let rel_hi = 100*(io_hi - io_mid)/0.5m
  echo "input $iin: vo current at vcm - 0.6 V, vcm, vcm + 0.6 V, change in % of full scale"
  print io_lo io_mid io_hi rel_lo rel_hi
end
alter idac dc = 0.25m

* power-up, starting from the power-down operating point
op
let vdd_value = v(vdda)
set vdd_set = "$&vdd_value"
alter ven dc = 0
alter venb dc = $vdd_set
tran 0.5n 1.2u
meas tran vb_max max v(b) from=0.2u to=1.2u
meas tran va_max max v(a)
meas tran io_max max i(vmeas) from=0.2u to=1.2u
meas tran io_min min i(vmeas) from=0.2u to=1.2u
meas tran io_end find i(vmeas) at=1.2u
let io_band = 5u
let vb_settled = $vmid - 0.01
meas tran t_vb when v(b)=$&vb_settled rise=1
let err = abs(i(vmeas) - io_end)
meas tran t_settle when err=io_band fall=last
let t_up = t_settle - 0.2u
print vb_max va_max io_max io_min io_end t_up
.endc
.end
