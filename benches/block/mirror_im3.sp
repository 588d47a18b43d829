mirror block testbench: two-tone im3, 1.9 and 2.1 MHz at half full scale each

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

* dac model, two tones of 0.125 mA peak on the 0.25 mA common mode
idac 0 a dc 0.25m sin(0.25m 0.125m 1.9meg)
idac2 0 a dc 0 sin(0 0.125m 2.1meg)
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

* 2 us settle, then one 10 us common period, dft on the exact window
tran 0.5n 12u 2u
linearize i(vmeas)
let n = length(time) - 1
let last = n - 1
let t = time[0,last]
let x = i(vmeas)[0,last]
foreach f 1.7meg 1.9meg 2.1meg 2.3meg
  let c = 2*mean(x*cos(2*pi*$f*t))
  let s = 2*mean(x*sin(2*pi*$f*t))
  let amp = sqrt(c^2 + s^2)
  echo "tone $f amplitude $&amp"
  if $f = 1.7meg
    let a17 = amp
  end
  if $f = 1.9meg
    let a19 = amp
  end
  if $f = 2.1meg
    let a21 = amp
  end
  if $f = 2.3meg
    let a23 = amp
  end
end
let im3_lo = db(a17/a19)
let im3_hi = db(a23/a21)
print im3_lo im3_hi
.endc
.end
