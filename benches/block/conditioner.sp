conditioner block testbench, two sides, tt 3.3 V 27 C

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /work/main/cells/cap_bank.spice
.include /work/main/cells/conditioner_ota.spice
.include /work/main/cells/conditioner.spice
.temp 27
.options method=gear reltol=1e-4

* supplies, reference, enables, trim code 6
vddp vddap 0 3.3
vddn vddan 0 3.3
vcm vcm 0 1.5
iibp 0 ibp 10u
iibn 0 ibn 10u
ven en 0 3.3
venb enb 0 0
voen oen 0 3.3
voenb oenb 0 0
vt0 t0 0 0
vt1 t1 0 3.3
vt2 t2 0 3.3
vt3 t3 0 0

* differential input current, pushed into vip and pulled from vin
iind vin vip dc 0 ac 1
itone1 vin vip dc 0 sin(0 0.25m 1.9meg)
itone2 vin vip dc 0 sin(0 0.25m 2.1meg)

* both sides, follower loops opened at xfb for the loop-gain runs
xp vddap 0 vip xp xfbp outp vcm ibp en enb oen oenb t0 t1 t2 t3 conditioner
xn vddan 0 vin xn xfbn outn vcm ibn en enb oen oenb t0 t1 t2 t3 conditioner
vlp xfbp xp dc 0 ac 0
vln xfbn xn dc 0 ac 0

* mixer model, noiseless, output current sensed into np and nn
vsp outp mixp 0
vsn outn mixn 0
rmp mixp vmix 25 noisy=0
rmn mixn vmix 25 noisy=0
cmp mixp vmix 2p
cmn mixn vmix 2p
vmix vmix 0 1.2
hp np 0 vsp -1
hn nn 0 vsn -1

.control
set num_threads=1
save all

* quiescent point
op
let iq_p = -i(vddp)
let irep_p = v(np)
let iqn_p = @n.xp.xota.xmn.nsg13_hv_nmos[ids]
print iq_p irep_p iqn_p v(vip) v(xp) v(xp.gn) v(xp.gp)

* transfer, differential out current over differential in current
ac dec 50 100k 3g
let gain = (v(np) - v(nn)) / 2
let gdb = db(gain)
let fol = v(xp) / v(xp.p)
meas ac g_dc find gdb at=100k
meas ac g_pk max gdb from=1meg to=10meg
let g_near = g_pk - 0.01
meas ac f_lo when gdb=g_near rise=1
meas ac f_hi when gdb=g_near fall=1
let f_pk = sqrt(f_lo * f_hi)
let g3 = g_dc - 3.0103
meas ac f3db when gdb=g3 fall=1
meas ac g_30m find gdb at=30meg
let atten_30m = g_dc - g_30m
let peaking = g_pk - g_dc
let fdb = vdb(xp) - vdb(xp.p)
meas ac fol_3db when fdb=-3.0103
print g_dc peaking f_pk f3db atten_30m fol_3db

* capacitance at x from the R1 current the output stage does not absorb
let gain_dc = 10^(g_dc / 20)
let i_cx = (v(vip) - v(xp)) / 900.8 - v(np) / gain_dc   $ R1 at tt
let c_x = imag(i_cx / v(xp)) / (2 * pi * frequency)
meas ac c_x_30m find c_x at=30meg

* loop gain at the quiescent point, both sides opened, antiphase
alter @iind[acmag] = 0
alter @vlp[acmag] = 1
alter @vln[acmag] = 1
alter @vln[acphase] = 180
ac dec 50 100k 3g
let tl = -v(xp) / v(xfbp)
let tdb = db(tl)
meas ac ugb_q when tdb=0
meas ac ph_q find vp(tl) at=ugb_q
let pm_q = 180 / pi * ph_q + 180
print ugb_q pm_q

* loop gain with 0.5 mA sunk by side p and sourced by side n
alter @vln[acphase] = 0
alter @iind[dc] = 0.5m
ac dec 50 100k 3g
let tl = -v(xp) / v(xfbp)
let tdb = db(tl)
meas ac ugb_sink when tdb=0
meas ac ph_sink find vp(tl) at=ugb_sink
let pm_sink = 180 / pi * ph_sink + 180
let tln = -v(xn) / v(xfbn)
let tdbn = db(tln)
meas ac ugb_src when tdbn=0
meas ac ph_src find vp(tln) at=ugb_src
let pm_src = 180 / pi * ph_src + 180
print ugb_sink pm_sink ugb_src pm_src
alter @iind[dc] = 0
alter @vlp[acmag] = 0
alter @vln[acmag] = 0
alter @iind[acmag] = 1

* output noise at 30 MHz, mixer noiseless, dBc/Hz against (2 mA)^2/2
noise v(np, nn) iind lin 1 30meg 30meg
let s_out = onoise_spectrum^2
let dbc = db(onoise_spectrum) + 10*log10(2) - 20*log10(2m)
print s_out dbc

* full-scale dc sweep
dc iind -0.5m 0.5m 0.05m
let idiff = v(np) - v(nn)
meas dc i_lo find idiff at=-0.5m
meas dc i_hi find idiff at=0.5m
let slope = (i_hi - i_lo) / 2m
meas dc irep_min min v(np)
print slope irep_min

* replica off, then power-down
alter voen dc = 0
alter voenb dc = 3.3
op
let irep_oen_off = v(np)
print irep_oen_off
alter ven dc = 0
alter venb dc = 3.3
op
let idd_pd = -i(vddp)
let irep_pd = v(np)
print idd_pd irep_pd
alter ven dc = 3.3
alter venb dc = 0
alter voen dc = 3.3
alter voenb dc = 0

* two tones, 1.9 and 2.1 MHz, 0.25 mA each per side
* The 10 us window after 3 us of settling holds whole periods of every product, so a
* plain dft needs no window function.
tran 2n 13u 0 2n
linearize v(np) v(nn)
let idiff = v(np) - v(nn)
let tw = time[1500,6499]
let yw = idiff[1500,6499]
let a17 = 2 * sqrt(mean(yw * cos(2 * pi * 1.7e6 * tw))^2 + mean(yw * sin(2 * pi * 1.7e6 * tw))^2)
let a19 = 2 * sqrt(mean(yw * cos(2 * pi * 1.9e6 * tw))^2 + mean(yw * sin(2 * pi * 1.9e6 * tw))^2)
let a21 = 2 * sqrt(mean(yw * cos(2 * pi * 2.1e6 * tw))^2 + mean(yw * sin(2 * pi * 2.1e6 * tw))^2)
let a23 = 2 * sqrt(mean(yw * cos(2 * pi * 2.3e6 * tw))^2 + mean(yw * sin(2 * pi * 2.3e6 * tw))^2)
let im3_low = db(a17 / a19)
let im3_high = db(a23 / a21)
print a19 a21 im3_low im3_high
.endc

.end
