conditioner_ota input and output range, follower swept over vcm +-0.55 V, slow

.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../cells/conditioner_ota.spice
.temp -40
.param vdd=3.0 vcm=1.463 iload=0

* bias and enables at the slow corner's levels
vdd vdda 0 {vdd}
iib 0 ib 7.1u
ven en 0 {vdd}
venb enb 0 0

* follower with the replicas' gate load
* At the x extremes of a tone the stage current crosses zero, so the sweep runs unloaded;
* iload adds a steady sink current for the peaks.
vinp inp 0 {vcm}
xota vdda 0 inp out out gn gp ib en enb pb conditioner_ota
iout out 0 {iload}
xmr sr gn 0 0 sg13_hv_nmos w=100u l=0.5u ng=10
vsr sr 0 0.55
xmq sq gp vdda vdda sg13_hv_pmos w=430u l=0.5u ng=24
vsq sq 0 1.45

.control
set num_threads=1
save v(out) v(inp) @n.xota.xm1.nsg13_hv_nmos[gm] @n.xota.xmn.nsg13_hv_nmos[ids] @n.xota.xmp.nsg13_hv_pmos[ids]
save @n.xota.xm1.nsg13_hv_nmos[vds] @n.xota.xm1.nsg13_hv_nmos[vdss]
save @n.xota.xm2.nsg13_hv_nmos[vds] @n.xota.xm2.nsg13_hv_nmos[vdss]
save @n.xota.xmt.nsg13_hv_nmos[vds] @n.xota.xmt.nsg13_hv_nmos[vdss]
save @n.xota.xm3.nsg13_hv_pmos[vds] @n.xota.xm3.nsg13_hv_pmos[vdss]
save @n.xota.xm4.nsg13_hv_pmos[vds] @n.xota.xm4.nsg13_hv_pmos[vdss]
save @n.xota.xm5.nsg13_hv_pmos[vds] @n.xota.xm5.nsg13_hv_pmos[vdss]
save @n.xota.xm6.nsg13_hv_pmos[vds] @n.xota.xm6.nsg13_hv_pmos[vdss]
save @n.xota.xm7.nsg13_hv_nmos[vds] @n.xota.xm7.nsg13_hv_nmos[vdss]
save @n.xota.xm8.nsg13_hv_nmos[vds] @n.xota.xm8.nsg13_hv_nmos[vdss]
save @n.xota.xm9.nsg13_hv_nmos[vds] @n.xota.xm9.nsg13_hv_nmos[vdss]
save @n.xota.xm10.nsg13_hv_nmos[vds] @n.xota.xm10.nsg13_hv_nmos[vdss]
save @n.xota.xmfn.nsg13_hv_nmos[vds] @n.xota.xmfn.nsg13_hv_nmos[vdss]
save @n.xota.xmfp.nsg13_hv_pmos[vds] @n.xota.xmfp.nsg13_hv_pmos[vdss]
save @n.xota.xmn.nsg13_hv_nmos[vds] @n.xota.xmn.nsg13_hv_nmos[vdss]
save @n.xota.xmnc.nsg13_hv_nmos[vds] @n.xota.xmnc.nsg13_hv_nmos[vdss]
save @n.xota.xmp.nsg13_hv_pmos[vds] @n.xota.xmp.nsg13_hv_pmos[vdss]
dc vinp 0.913 2.013 0.01

* input pair gm and follower error over the range
let gm_in = @n.xota.xm1.nsg13_hv_nmos[gm]
let error = v(out) - v(inp)
let gm_in_min = vecmin(gm_in)
let gm_in_max = vecmax(gm_in)
let error_max = vecmax(abs(error))
meas dc gm_in_low find @n.xota.xm1.nsg13_hv_nmos[gm] at=0.943
meas dc gm_in_high find @n.xota.xm1.nsg13_hv_nmos[gm] at=1.983
print gm_in_min gm_in_max error_max

* worst saturation margin of each stage, |vds| - |vdsat|, over vcm +-0.55 V
let m_xm1 = abs(@n.xota.xm1.nsg13_hv_nmos[vds]) - abs(@n.xota.xm1.nsg13_hv_nmos[vdss])
let m_xm2 = abs(@n.xota.xm2.nsg13_hv_nmos[vds]) - abs(@n.xota.xm2.nsg13_hv_nmos[vdss])
let margin_input = vecmin(m_xm1)
if vecmin(m_xm2) < margin_input
  let margin_input = vecmin(m_xm2)
end
let m_xmt = abs(@n.xota.xmt.nsg13_hv_nmos[vds]) - abs(@n.xota.xmt.nsg13_hv_nmos[vdss])
let margin_tail = vecmin(m_xmt)
let m_xm3 = abs(@n.xota.xm3.nsg13_hv_pmos[vds]) - abs(@n.xota.xm3.nsg13_hv_pmos[vdss])
let m_xm4 = abs(@n.xota.xm4.nsg13_hv_pmos[vds]) - abs(@n.xota.xm4.nsg13_hv_pmos[vdss])
let margin_folding = vecmin(m_xm3)
if vecmin(m_xm4) < margin_folding
  let margin_folding = vecmin(m_xm4)
end
let m_xm5 = abs(@n.xota.xm5.nsg13_hv_pmos[vds]) - abs(@n.xota.xm5.nsg13_hv_pmos[vdss])
let m_xm6 = abs(@n.xota.xm6.nsg13_hv_pmos[vds]) - abs(@n.xota.xm6.nsg13_hv_pmos[vdss])
let m_xm7 = abs(@n.xota.xm7.nsg13_hv_nmos[vds]) - abs(@n.xota.xm7.nsg13_hv_nmos[vdss])
let m_xm8 = abs(@n.xota.xm8.nsg13_hv_nmos[vds]) - abs(@n.xota.xm8.nsg13_hv_nmos[vdss])
let margin_cascode = vecmin(m_xm5)
if vecmin(m_xm6) < margin_cascode
  let margin_cascode = vecmin(m_xm6)
end
if vecmin(m_xm7) < margin_cascode
  let margin_cascode = vecmin(m_xm7)
end
if vecmin(m_xm8) < margin_cascode
  let margin_cascode = vecmin(m_xm8)
end
let m_xm9 = abs(@n.xota.xm9.nsg13_hv_nmos[vds]) - abs(@n.xota.xm9.nsg13_hv_nmos[vdss])
let m_xm10 = abs(@n.xota.xm10.nsg13_hv_nmos[vds]) - abs(@n.xota.xm10.nsg13_hv_nmos[vdss])
let margin_load = vecmin(m_xm9)
if vecmin(m_xm10) < margin_load
  let margin_load = vecmin(m_xm10)
end
let m_xmfn = abs(@n.xota.xmfn.nsg13_hv_nmos[vds]) - abs(@n.xota.xmfn.nsg13_hv_nmos[vdss])
let m_xmfp = abs(@n.xota.xmfp.nsg13_hv_pmos[vds]) - abs(@n.xota.xmfp.nsg13_hv_pmos[vdss])
let margin_class_ab = vecmin(m_xmfn)
if vecmin(m_xmfp) < margin_class_ab
  let margin_class_ab = vecmin(m_xmfp)
end
let m_xmn = abs(@n.xota.xmn.nsg13_hv_nmos[vds]) - abs(@n.xota.xmn.nsg13_hv_nmos[vdss])
let m_xmnc = abs(@n.xota.xmnc.nsg13_hv_nmos[vds]) - abs(@n.xota.xmnc.nsg13_hv_nmos[vdss])
let m_xmp = abs(@n.xota.xmp.nsg13_hv_pmos[vds]) - abs(@n.xota.xmp.nsg13_hv_pmos[vdss])
let margin_output = vecmin(m_xmn)
if vecmin(m_xmnc) < margin_output
  let margin_output = vecmin(m_xmnc)
end
if vecmin(m_xmp) < margin_output
  let margin_output = vecmin(m_xmp)
end
* the tail is the stage that sets the low end; at vcm - 0.52 V
meas dc margin_tail_low find m_xmt at=0.943
print margin_input margin_tail margin_folding margin_cascode margin_load margin_class_ab margin_output
.endc

.end
