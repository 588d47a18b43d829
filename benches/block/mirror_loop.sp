mirror block testbench: follower loop gain, loop opened at bfb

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
idac 0 a dc 0.25m
rdac a 0 200k
cdac a 0 1p

* v_in stand-in
vmeas vo vin 0
vin vin 0 {vsup/2}

* loop break: dc closed through lbreak, ac driven through cbreak
* bfb is a gate only, so its 20 fF or so is left off node b
lbreak b bfb 1e6
cbreak bfb inject 1
vinject inject 0 dc 0 ac 1

xm vdda 0 a b bfb vo vcm cms ib en enb t0 t1 t2 t3 wd wdb g0 g0b g1 g1b mirror

.control
set num_threads=1

dc vcms 0.7 1.3 0.005
meas dc cms0 when i(vmeas)=0
if cms0 < 0.71
  echo FAIL cms search
  quit 1
end
alter vcms dc = $&cms0

foreach iin 0.25m 0m 0.5m
  alter idac dc = $iin
  ac dec 40 10k 2g
  let loop = -v(b)/v(bfb)
  let loopdb = db(loop)
  let loopph = 180*cph(loop)/pi
  meas ac ugb when loopdb=0 fall=1
  meas ac phase_ugb find loopph at=ugb
  let pm = 180 + phase_ugb
  meas ac f180 when loopph=-180 fall=last
  meas ac gm_db find loopdb at=f180
  meas ac t_1m find loopdb at=1meg
  meas ac phase_min min loopph from=10k to=50meg
  echo "idc $iin"
  print ugb pm gm_db t_1m phase_min
end
.endc
.end
