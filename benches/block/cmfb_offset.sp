cmfb offset under mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /work/main/cells/cmfb.spice
.param vc=1.5

vdd vdda 0 3.3
ven en 0 3.3
venb enb 0 0
vddb vddb 0 3.3
iib vddb ib 10u

xcmfb vdda 0 vip vin xp xn cms ib en enb cmfb
vxp xp 0 {vc}
vxn xn 0 {vc}

* closed-loop stand-in at dc, sinks without mismatch
idp 0 bp 0.25m
xsp bp cms 0 0 sg13_hv_nmos w=24u l=1u mm_ok=0
vbp bp 0 {vc}
fp rcp 0 vbp 2
rrp rcp 0 900
evp vip xp rcp 0 1
idn 0 bn 0.25m
xsn bn cms 0 0 sg13_hv_nmos w=24u l=1u mm_ok=0
vbn bn 0 {vc}
fn rcn 0 vbn 2
rrn rcn 0 900
evn vin xn rcn 0 1

.control
set num_threads=1
setseed 11
let n = 40
let offset = vector(n)
let k = 0
while k < n
  mc_source
  op
  let offset[k] = (v(rcp)+v(rcn))/2
  let k = k + 1
end
let mu = mean(offset)
let sigma = sqrt(mean((offset-mu)^2))
let worst = vecmax(abs(offset))
echo "cm(v_in - x) over $&n samples: mean $&mu sigma $&sigma worst $&worst V"
.endc
.end
