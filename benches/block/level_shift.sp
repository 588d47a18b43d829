level_shift block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include /work/main/cells/level_shift.spice
.include sg13g2_stdcell.spice
.param vsup=3.3 vlog=1.2
.temp 27
.options method=gear reltol=1e-4

* supplies, vddl drops to 0 at 60 ns with in high and returns at 100 us
vdd vdda 0 {vsup}
vddl vddl 0 dc {vlog} pwl(0 {vlog} 60n {vlog} 62n 0 100u 0 100.002u {vlog})
vdig vdig 0 {vlog}

* data from a stdcell buffer on vddl
vdata data 0 dc 0 pwl(0 0 10n 0 10.1n {vlog} 30n {vlog} 30.1n 0 40n 0 40.1n {vlog})
xdrv in data vddl 0 sg13g2_buf_1

* one shifter into 50 ff, one into 2 pf, both driven by the same buffer
xls1 vdda vddl 0 in out1 outb1 level_shift
c1 out1 0 50f
c1b outb1 0 50f
xls2 vdda vddl 0 in out2 outb2 level_shift
c2 out2 0 2p
c2b outb2 0 2p

.control
set num_threads=1
save v(in) v(out1) v(outb1) v(out2) v(outb2) v(vdda) v(vdig) i(vdd) i(vddl)
tran 10p 100.1u 0 2n

* delays from the 50% point of in
let vh = v(vdda)[0]/2
let vl = v(vdig)[0]/2
meas tran d_rise trig v(in) val=vl rise=1 targ v(out1) val=vh rise=1
meas tran d_fall trig v(in) val=vl fall=1 targ v(out1) val=vh fall=1
meas tran db_rise trig v(in) val=vl fall=1 targ v(outb1) val=vh rise=1
meas tran db_fall trig v(in) val=vl rise=1 targ v(outb1) val=vh fall=1
meas tran d2_rise trig v(in) val=vl rise=1 targ v(out2) val=vh rise=1
meas tran d2_fall trig v(in) val=vl fall=1 targ v(out2) val=vh fall=1

* edges into 2 pf
let v10 = 0.1*v(vdda)[0]
let v90 = 0.9*v(vdda)[0]
meas tran tr_2p trig v(out2) val=v10 rise=1 targ v(out2) val=v90 rise=1
meas tran tf_2p trig v(out2) val=v90 fall=1 targ v(out2) val=v10 fall=1


* vddl off with in high before it
meas tran t_out_low when v(out1)=v10 fall=2
meas tran i_peak_off min i(vdd) from=62n to=99u
meas tran i_off avg i(vdd) from=98u to=99u
meas tran out_off find v(out1) at=99u
meas tran outb_off find v(outb1) at=99u
meas tran out_back find v(out1) at=100.09u
let t_off = t_out_low - 62n
echo "vddl off: out below 10% $&t_off s after vddl reaches 0, then out $&out_off outb $&outb_off, back on with in high: out $&out_back"

* static current of both shifters, in low then high
op
echo "static, in low: vdda $&i(vdd) A, vddl $&i(vddl) A"
alter vdata dc=1.2
op
echo "static, in high: vdda $&i(vdd) A, vddl $&i(vddl) A"
.endc
.end
