bias start-up on a supply ramp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /work/main/cells/bias.spice
.temp 27
.options method=gear reltol=1e-4

* vdda ramps 0 to 3.3 v in 1 us from 0.1 us, en already high so it follows vdda
vdd vdda 0 pwl(0 0 0.1u 0 1.1u 3.3)
ven en 0 pwl(0 0 0.1u 0 1.1u 3.3)
venb enb 0 0

xbias vdda 0 en enb vcm ib1 ib2 ib3 ib4 ib5 bias

vm1 ib1 d1 0
xd1 d1 d1 0 0 sg13_hv_nmos w=2u l=1u
vm2 ib2 d2 0
xd2 d2 d2 0 0 sg13_hv_nmos w=2u l=1u
vm3 ib3 0 0.5
vm4 ib4 0 2.0
vm5 ib5 d5 0
xd5 d5 d5 0 0 sg13_hv_nmos w=2u l=1u
cv vcm 0 1p

.control
set num_threads=1
save v(vcm) i(vm1) i(vdd) v(vdda)
tran 2n 3u
meas tran ib_end find i(vm1) at=3u
let ib95 = 0.95*ib_end
meas tran t_ib95 when i(vm1)=ib95 rise=1
let t_from_start = t_ib95 - 0.1u
meas tran vcm_end find v(vcm) at=3u
meas tran idd_end find i(vdd) at=3u
echo "supply ramp: ib 95% $&t_from_start s after the ramp starts (ramp ends at 1 us), vcm $&vcm_end, idd $&idd_end"
.endc
.end
