cmfb block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /work/main/cells/cmfb.spice
.param vsup=3.3 vc=1.5
.temp 27
.options method=gear reltol=1e-4

* en rises at 0.2 us with the dac already running
vdd vdda 0 {vsup}
ven en 0 dc {vsup} pwl(0 0 0.2u 0 0.21u {vsup})
venb enb 0 dc 0 pwl(0 {vsup} 0.2u {vsup} 0.21u 0)
vddb vddb 0 {vsup}
iib vddb ib dc 10u pwl(0 0 0.2u 0 0.21u 10u)

xcmfb vdda 0 vip vin xp xn cms ib en enb cmfb

* conditioner outputs x, with a differential offset that the cmfb must ignore
vxp xp 0 {vc+3m}
vxn xn 0 {vc-1m}

* loop opened here for the loop gain
vinj cmsg cms dc 0 ac 1

* mirror stand-in, node b held at vcm, dac common mode 0.25 mA a side
* net current into v_in is -2 i(vbp), so v_in - x is 0.9 kohm times that
* behind the 5 mhz pole of the filter
idp 0 bp 0.25m
xsp bp cmsg 0 0 sg13_hv_nmos w=24u l=1u
vbp bp 0 {vc}
fp rcp 0 vbp 2
rrp rcp 0 900
crp rcp 0 35.4p
evp vip xp rcp 0 1

idn 0 bn 0.25m
xsn bn cmsg 0 0 sg13_hv_nmos w=24u l=1u
vbn bn 0 {vc}
fn rcn 0 vbn 2
rrn rcn 0 900
crn rcn 0 35.4p
evn vin xn rcn 0 1

* open-loop copy for the transconductance, cms held at its loop value
vip2 vip2 0 {vc}
vin2 vin2 0 {vc}
vcms2 cms2 0 1.06
vdd2 vdda2 0 {vsup}
iib2 vdda2 ib2 10u
xcmfb2 vdda2 0 vip2 vin2 vxc vxc cms2 ib2 vdda2 0 cmfb
vxc vxc 0 {vc}

.control
set num_threads=1

* dc null
op
let r1cm = (v(rcp)+v(rcn))/2
echo "dc null: cms $&v(cms), cm(v_in - x) $&r1cm V, idd $&i(vdd)"

* transconductance and output resistance to cms
dc vip2 1.498 1.502 0.001 vin2 1.498 1.502 0.001
let gmc = deriv(-i(vcms2))
let gm_mid = gmc[2]
echo "transconductance from cm(v_in - x) to cms current $&gm_mid S"
dc vcms2 0.9 1.2 0.01
let rout = -1/deriv(i(vcms2))
let rout_mid = rout[16]
echo "output resistance at cms $&rout_mid ohm"

* loop gain
ac dec 20 1k 1g
let t = -v(cms)/v(cmsg)
let tdb = db(t)
let ph = 180+180/pi*cph(t)
meas ac gdc find tdb at=1k
meas ac ugb when tdb=0
meas ac pm find ph when tdb=0

* wake-up
tran 2n 2u
let r1cmt = (v(rcp)+v(rcn))/2
meas tran cms_end find v(cms) at=2u
meas tran t_cms90 when v(cms)=0.9*cms_end rise=1
let r1err = abs(r1cmt)
meas tran t_cm10m when r1err=10m fall=last
meas tran t_cm1m when r1err=1m fall=last
meas tran r1_min min r1cmt
meas tran r1_max max r1cmt from=0.5u to=2u
echo "wake: cms at 90% $&t_cms90 s, cm(v_in - x) inside 10 mV at $&t_cm10m s and 1 mV at $&t_cm1m s (en at 0.2 us)"

* power-down
alter ven dc=0
alter venb dc=3.3
op
echo "power-down: idd $&i(vdd) cms $&v(cms)"
.endc
.end
