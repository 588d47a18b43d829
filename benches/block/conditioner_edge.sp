conditioner block testbench, two tones at 4.0 and 4.4 MHz from an ideal differential drive, slow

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
* half of the full-scale drive in each tone, so the peaks reach full scale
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
itone1 vin vip dc 0 sin(0 {0.175m * level} 4.0meg)
itone2 vin vip dc 0 sin(0 {0.175m * level} 4.4meg)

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
save vsp#branch vsn#branch xp xdut.pp
tran 0.5n 3.5u 0 0.5n
linearize

* one 2.5 us period of every tone and product from 1 us
let tw = time[2000,6999]
let iout = vsn#branch - vsp#branch
let yw = iout[2000,6999]
let ew = v(xp)[2000,6999] - v(xdut.pp)[2000,6999]
let a1 = sqrt(mean(yw * cos(2 * pi * 4.0e6 * tw))^2 + mean(yw * sin(2 * pi * 4.0e6 * tw))^2)
let a2 = sqrt(mean(yw * cos(2 * pi * 4.4e6 * tw))^2 + mean(yw * sin(2 * pi * 4.4e6 * tw))^2)
let l3 = sqrt(mean(yw * cos(2 * pi * 3.6e6 * tw))^2 + mean(yw * sin(2 * pi * 3.6e6 * tw))^2)
let u3 = sqrt(mean(yw * cos(2 * pi * 4.8e6 * tw))^2 + mean(yw * sin(2 * pi * 4.8e6 * tw))^2)
let im3_low_dbc = db(l3 / a1)
let im3_high_dbc = db(u3 / a2)
let e_high = 2e3 * sqrt(mean(ew * cos(2 * pi * 4.8e6 * tw))^2 + mean(ew * sin(2 * pi * 4.8e6 * tw))^2)
let x_min = vecmin(v(xp)[2000,6999])
let x_max = vecmax(v(xp)[2000,6999])
print im3_low_dbc im3_high_dbc e_high x_min x_max
.endc

.end
