bias block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /work/main/cells/bias.spice
.param vsup=3.3
.temp 27
.options method=gear reltol=1e-4

* supply and enables, en rises at 0.2 us
vdd vdda 0 {vsup}
ven en 0 dc {vsup} pwl(0 0 0.2u 0 0.21u {vsup})
venb enb 0 dc 0 pwl(0 {vsup} 0.2u {vsup} 0.21u 0)

xbias vdda 0 en enb vcm ib1 ib2 ib3 ib4 ib5 bias

* bias users, diode loads seen through zero-volt sources
vm1 ib1 d1 0
xd1 d1 d1 0 0 sg13_hv_nmos w=2u l=1u
vm2 ib2 d2 0
xd2 d2 d2 0 0 sg13_hv_nmos w=2u l=1u
vm3 ib3 0 0.5
vm4 ib4 0 2.0
vm5 ib5 d5 0
xd5 d5 d5 0 0 sg13_hv_nmos w=2u l=1u

* vcm load, both conditioner r2 returns with c2 into a floating v_in, and ota gates
rp vcm pp 5.6k
c2p pp vip 7.1p
c1p vip 0 28.3p
rn vcm pn 5.6k
c2n pn vinn 7.1p
c1n vinn 0 28.3p
cg vcm 0 1p
rlp vip 0 1g
rln vinn 0 1g

* test current for the vcm impedance
iz 0 vcm dc 0 ac 1

.control
set num_threads=1

* quiescent point and compliance
op
echo "op: vcm $&v(vcm) ib1 $&i(vm1) ib3(0.5V) $&i(vm3) ib4(2.0V) $&i(vm4) idd $&i(vdd)"
dc vm3 0 3.3 0.05
meas dc ib_05 find i(vm3) at=0.5
meas dc ib_20 find i(vm3) at=2.0
meas dc ib_25 find i(vm3) at=2.5

* power-up from en
save v(vcm) i(vm1) i(vm3) i(vm4) i(vdd) v(en)
tran 2n 1.5u
meas tran ib_end find i(vm1) at=1.5u
let ib95 = 0.95*ib_end
meas tran t_ib95 when i(vm1)=ib95 rise=1
let t_ib = t_ib95 - 0.2u
meas tran vcm_end find v(vcm) at=1.5u
let vlo = vcm_end*0.999
meas tran t_vlo when v(vcm)=vlo cross=last
meas tran idd_on find i(vdd) at=1.5u
echo "en rise: ib 95% after $&t_ib s, vcm final $&vcm_end, within 0.1% from $&t_vlo s (en at 0.2 us)"

* vcm output impedance
ac dec 10 1k 1g
meas ac zvcm_10k find vm(vcm) at=10k
meas ac zvcm_2m find vm(vcm) at=2meg
meas ac zvcm_30m find vm(vcm) at=30meg
meas ac zvcm_max max vm(vcm)

* vcm noise at 1 and 30 mhz
save all
noise v(vcm) iz lin 1 1meg 1meg
let vn_1m = onoise_spectrum
echo "vcm noise at 1 MHz $&vn_1m V/rtHz"
noise v(vcm) iz lin 1 30meg 30meg
let vn_30m = onoise_spectrum
echo "vcm noise at 30 MHz $&vn_30m V/rtHz"

* power-down current, en low
alter ven dc=0
alter venb dc=3.3
op
echo "power-down: idd $&i(vdd) vcm $&v(vcm)"
.endc
.end
