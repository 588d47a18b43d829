* txfilter top: both sides of every block

.subckt txfilter vdda vddl vss inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1

* enables, trim and modes, 1.2 V to 3.3 V
xls_bias vdda vddl vss bias_en ben benb level_shift
xls_amp vdda vddl vss amp_en aen aenb level_shift
xls_out vdda vddl vss out_en oen oenb level_shift
xls_t0 vdda vddl vss trim0 t0 t0b level_shift
xls_t1 vdda vddl vss trim1 t1 t1b level_shift
xls_t2 vdda vddl vss trim2 t2 t2b level_shift
xls_t3 vdda vddl vss trim3 t3 t3b level_shift
xls_w vdda vddl vss wide wd wdb level_shift
xls_g0 vdda vddl vss gain0 g0 g0b level_shift
xls_g1 vdda vddl vss gain1 g1 g1b level_shift

xbias vdda vss ben benb vcm ib_mp ib_mn ib_cp ib_cn ib_cm bias

* real pole and gain-two mirror
xmirror_p vdda vss inp bp bp vip vcm cms ib_mp aen aenb t0 t1 t2 t3 wd wdb g0 g0b g1 g1b mirror
xmirror_n vdda vss inn bn bn vin vcm cms ib_mn aen aenb t0 t1 t2 t3 wd wdb g0 g0b g1 g1b mirror

* biquad, the sides cross inside so that outp sinks more as inp rises
xcond vdda vss vip vin xp xn xp xn outp outn vcm ib_cp ib_cn aen aenb oen oenb t0 t1 t2 t3 wd wdb conditioner

xcmfb vdda vss vip vin xp xn cms ib_cm aen aenb cmfb

.ends txfilter
