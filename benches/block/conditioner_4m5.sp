conditioner block testbench, full-scale 4.5 MHz tone from an ideal differential drive, slow

.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../cells/cap_bank.spice
.include ../../cells/conditioner_ota.spice
.include ../../cells/conditioner.spice
.temp -40
.options method=gear reltol=1e-4
.param vdd=3.0 level=1 ibias=7.1u

* supplies, reference at the slow bias point, enables, trim code 0
* drive 0.35 mA a side swings x by about vcm +-0.46 V, as the chain does at slow
vdd vdda 0 {vdd}
vcm vcm 0 1.463
iibp 0 ibp {ibias}
iibn 0 ibn {ibias}
ven en 0 {vdd}
venb enb 0 0
voen oen 0 {vdd}
voenb oenb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
iind vin vip dc 0 sin(0 {0.35m * level} 4.5meg)

xdut vdda 0 vip vin xp xn xp xn outp outn vcm ibp ibn en enb oen oenb t0 t1 t2 t3 conditioner

* mixer model
vsp outp mixp 0
vsn outn mixn 0
rmp mixp vmix 25 noisy=0
rmn mixn vmix 25 noisy=0
cmp mixp 0 2p
cmn mixn 0 2p
vmix vmix 0 1.2

.control
set num_threads=1
op
print v(xp) @n.xdut.xota_p.xmn.nsg13_hv_nmos[ids] @n.xdut.xota_p.xmp.nsg13_hv_pmos[ids]

save vsp#branch vsn#branch xp vip xdut.pp @n.xdut.xota_p.xmn.nsg13_hv_nmos[ids] @n.xdut.xota_p.xmp.nsg13_hv_pmos[ids]
save @n.xdut.xota_p.xm1.nsg13_hv_nmos[vds] @n.xdut.xota_p.xm1.nsg13_hv_nmos[vdss]
save @n.xdut.xota_p.xm2.nsg13_hv_nmos[vds] @n.xdut.xota_p.xm2.nsg13_hv_nmos[vdss]
save @n.xdut.xota_p.xmt.nsg13_hv_nmos[vds] @n.xdut.xota_p.xmt.nsg13_hv_nmos[vdss]
save @n.xdut.xota_p.xm7.nsg13_hv_nmos[vds] @n.xdut.xota_p.xm7.nsg13_hv_nmos[vdss]
save @n.xdut.xota_p.xm8.nsg13_hv_nmos[vds] @n.xdut.xota_p.xm8.nsg13_hv_nmos[vdss]
save @n.xdut.xota_p.xm9.nsg13_hv_nmos[vds] @n.xdut.xota_p.xm9.nsg13_hv_nmos[vdss]
save @n.xdut.xota_p.xm10.nsg13_hv_nmos[vds] @n.xdut.xota_p.xm10.nsg13_hv_nmos[vdss]
save @n.xdut.xota_p.xmfn.nsg13_hv_nmos[vds] @n.xdut.xota_p.xmfn.nsg13_hv_nmos[vdss]
save @n.xdut.xota_p.xmn.nsg13_hv_nmos[vds] @n.xdut.xota_p.xmn.nsg13_hv_nmos[vdss]
save @n.xdut.xota_p.xmnc.nsg13_hv_nmos[vds] @n.xdut.xota_p.xmnc.nsg13_hv_nmos[vdss]
save @n.xdut.xota_p.xm3.nsg13_hv_pmos[vds] @n.xdut.xota_p.xm3.nsg13_hv_pmos[vdss]
save @n.xdut.xota_p.xm4.nsg13_hv_pmos[vds] @n.xdut.xota_p.xm4.nsg13_hv_pmos[vdss]
save @n.xdut.xota_p.xm5.nsg13_hv_pmos[vds] @n.xdut.xota_p.xm5.nsg13_hv_pmos[vdss]
save @n.xdut.xota_p.xm6.nsg13_hv_pmos[vds] @n.xdut.xota_p.xm6.nsg13_hv_pmos[vdss]
save @n.xdut.xota_p.xmfp.nsg13_hv_pmos[vds] @n.xdut.xota_p.xmfp.nsg13_hv_pmos[vdss]
save @n.xdut.xota_p.xmp.nsg13_hv_pmos[vds] @n.xdut.xota_p.xmp.nsg13_hv_pmos[vdss]
tran 0.5n 3u 0 0.5n
linearize

* nine periods from 1 us, whole periods of every harmonic
let tw = time[2000,5999]
let iout = vsn#branch - vsp#branch
let yw = iout[2000,5999]
let ew = v(xp)[2000,5999] - v(xdut.pp)[2000,5999]
let c1 = mean(yw * cos(2 * pi * 4.5e6 * tw))
let s1 = mean(yw * sin(2 * pi * 4.5e6 * tw))
let c3 = mean(yw * cos(2 * pi * 13.5e6 * tw))
let s3 = mean(yw * sin(2 * pi * 13.5e6 * tw))
let amp_ma = 2e3 * sqrt(c1^2 + s1^2)
let hd3_dbc = db(sqrt(c3^2 + s3^2) / sqrt(c1^2 + s1^2))
let e1 = 2e3 * sqrt(mean(ew * cos(2 * pi * 4.5e6 * tw))^2 + mean(ew * sin(2 * pi * 4.5e6 * tw))^2)
let e3 = 2e3 * sqrt(mean(ew * cos(2 * pi * 13.5e6 * tw))^2 + mean(ew * sin(2 * pi * 13.5e6 * tw))^2)
let x_min = vecmin(v(xp)[2000,5999])
let x_max = vecmax(v(xp)[2000,5999])
print amp_ma hd3_dbc e1 e3 x_min x_max

* off device minimum and saturation margins of side p over the window
let in_min = vecmin(@n.xdut.xota_p.xmn.nsg13_hv_nmos[ids][2000,5999])
let ip_min = vecmin(abs(@n.xdut.xota_p.xmp.nsg13_hv_pmos[ids][2000,5999]))
print in_min ip_min
let m_xm1 = abs(@n.xdut.xota_p.xm1.nsg13_hv_nmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xm1.nsg13_hv_nmos[vdss][2000,5999])
let m_xm2 = abs(@n.xdut.xota_p.xm2.nsg13_hv_nmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xm2.nsg13_hv_nmos[vdss][2000,5999])
let m_xmt = abs(@n.xdut.xota_p.xmt.nsg13_hv_nmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xmt.nsg13_hv_nmos[vdss][2000,5999])
let m_xm7 = abs(@n.xdut.xota_p.xm7.nsg13_hv_nmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xm7.nsg13_hv_nmos[vdss][2000,5999])
let m_xm8 = abs(@n.xdut.xota_p.xm8.nsg13_hv_nmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xm8.nsg13_hv_nmos[vdss][2000,5999])
let m_xm9 = abs(@n.xdut.xota_p.xm9.nsg13_hv_nmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xm9.nsg13_hv_nmos[vdss][2000,5999])
let m_xm10 = abs(@n.xdut.xota_p.xm10.nsg13_hv_nmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xm10.nsg13_hv_nmos[vdss][2000,5999])
let m_xmfn = abs(@n.xdut.xota_p.xmfn.nsg13_hv_nmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xmfn.nsg13_hv_nmos[vdss][2000,5999])
let m_xmn = abs(@n.xdut.xota_p.xmn.nsg13_hv_nmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xmn.nsg13_hv_nmos[vdss][2000,5999])
let m_xmnc = abs(@n.xdut.xota_p.xmnc.nsg13_hv_nmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xmnc.nsg13_hv_nmos[vdss][2000,5999])
let m_xm3 = abs(@n.xdut.xota_p.xm3.nsg13_hv_pmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xm3.nsg13_hv_pmos[vdss][2000,5999])
let m_xm4 = abs(@n.xdut.xota_p.xm4.nsg13_hv_pmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xm4.nsg13_hv_pmos[vdss][2000,5999])
let m_xm5 = abs(@n.xdut.xota_p.xm5.nsg13_hv_pmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xm5.nsg13_hv_pmos[vdss][2000,5999])
let m_xm6 = abs(@n.xdut.xota_p.xm6.nsg13_hv_pmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xm6.nsg13_hv_pmos[vdss][2000,5999])
let m_xmfp = abs(@n.xdut.xota_p.xmfp.nsg13_hv_pmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xmfp.nsg13_hv_pmos[vdss][2000,5999])
let m_xmp = abs(@n.xdut.xota_p.xmp.nsg13_hv_pmos[vds][2000,5999]) - abs(@n.xdut.xota_p.xmp.nsg13_hv_pmos[vdss][2000,5999])
let margin_min = vecmin(m_xm1)

if vecmin(m_xm2) < margin_min
  let margin_min = vecmin(m_xm2)
end
if vecmin(m_xmt) < margin_min
  let margin_min = vecmin(m_xmt)
end
if vecmin(m_xm7) < margin_min
  let margin_min = vecmin(m_xm7)
end
if vecmin(m_xm8) < margin_min
  let margin_min = vecmin(m_xm8)
end
if vecmin(m_xm9) < margin_min
  let margin_min = vecmin(m_xm9)
end
if vecmin(m_xm10) < margin_min
  let margin_min = vecmin(m_xm10)
end
if vecmin(m_xmfn) < margin_min
  let margin_min = vecmin(m_xmfn)
end
if vecmin(m_xmn) < margin_min
  let margin_min = vecmin(m_xmn)
end
if vecmin(m_xmnc) < margin_min
  let margin_min = vecmin(m_xmnc)
end
if vecmin(m_xm3) < margin_min
  let margin_min = vecmin(m_xm3)
end
if vecmin(m_xm4) < margin_min
  let margin_min = vecmin(m_xm4)
end
if vecmin(m_xm5) < margin_min
  let margin_min = vecmin(m_xm5)
end
if vecmin(m_xm6) < margin_min
  let margin_min = vecmin(m_xm6)
end
if vecmin(m_xmfp) < margin_min
  let margin_min = vecmin(m_xmfp)
end
if vecmin(m_xmp) < margin_min
  let margin_min = vecmin(m_xmp)
end
print margin_min
print vecmin(m_xm1) vecmin(m_xm2) vecmin(m_xmt) vecmin(m_xm7) vecmin(m_xm8) vecmin(m_xm9) vecmin(m_xm10) vecmin(m_xmfn)
print vecmin(m_xmn) vecmin(m_xmnc) vecmin(m_xm3) vecmin(m_xm4) vecmin(m_xm5) vecmin(m_xm6) vecmin(m_xmfp) vecmin(m_xmp)
.endc

.end
