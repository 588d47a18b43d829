conditioner_ota testbench, follower into the R1 and C1 load, tt 3.3 V 27 C

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /work/main/cells/conditioner_ota.spice
.temp 27

vdd vdda 0 3.3
iib 0 ib 10u
ven en 0 3.3
venb enb 0 0

* follower, R1 noiseless so only the amplifier is seen
vinp inp 0 1.5 ac 1
xota vdda 0 inp out out gn gp ib en enb pb conditioner_ota
rl out vi 900 noisy=0
cl vi 0 28.3p

.control
set num_threads=1

op
let iq_n = @n.xota.xmn.nsg13_hv_nmos[ids]
let iq_p = @n.xota.xmp.nsg13_hv_pmos[ids]
let gm_in = @n.xota.xm1.nsg13_hv_nmos[gm]
let idd_on = -i(vdd)
print idd_on iq_n iq_p gm_in v(out) v(gn) v(gp)

* follower bandwidth
ac dec 50 1meg 3g
let fdb = vdb(out)
meas ac f_fol when fdb=-3.0103
meas ac pk_fol max fdb

* input-referred noise at 30 MHz
noise v(out) vinp lin 1 30meg 30meg
let en_30m = inoise_spectrum
print en_30m

* power-down
alter ven dc = 0
alter venb dc = 3.3
op
let idd_off = -i(vdd)
print idd_off v(gn) v(gp)
.endc

.end
