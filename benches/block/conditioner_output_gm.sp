conditioner output devices, gm against drain current with a source resistor, tt

.lib cornerMOShv.lib mos_tt
.temp 27
.param rs=1

* xmn and xmp alone, drains held as in the stage at the quiescent point
vd d 0 0.5
vg g 0 0.6
xmn d g s 0 sg13_hv_nmos w=50u l=0.5u ng=5
rs s 0 {rs}
vdd vdda 0 3.3
vdp dp 0 2.8
vgp gp 0 2.7
xmp dp gp sp vdda sg13_hv_pmos w=215u l=0.5u ng=12
rsp vdda sp {rs}

.control
set num_threads=1
foreach r 1 100 200 300 400
  alterparam rs=$r
  reset
  dc vg 0.3 1.6 0.002
  let id = -vd#branch
  let g = deriv(id)
  echo "xmn, source resistor $r Ohm"
  foreach i 84u 200u 300u 450u
    meas dc gm_n find g when id=$i
  end
  dc vgp 3.0 1.7 -0.002
  let idp = vdp#branch
  let gp = -deriv(idp)
  echo "xmp, source resistor $r Ohm"
  foreach i 84u 200u 300u 450u
    meas dc gm_p find gp when idp=$i
  end
end
.endc

.end
