* bench fixture: supplies, DAC and mixer models, control drivers, the macro

.param vdd=3.3 vddl=1.2
.param idc=0.25m itone1=0 ftone1=2meg itone2=0 ftone2=2.1meg
.param code=6 supply_start=1
* each side's DAC level, apart for the stability bench's full-scale peaks
.param idc_p={idc} idc_n={idc}

* supply_start=0 ramps both supplies from zero, for runs that start with uic
vdda vdda 0 dc {vdd} pwl(0 {vdd*supply_start} 100n {vdd})
vddl vddl 0 dc {vddl} pwl(0 {vddl*supply_start} 100n {vddl})

* DAC per side: ideal current with 200 kOhm and 1 pF, noiseless
idac_p 0 inp dc {idc_p} ac 1 sin({idc_p} {itone1} {ftone1})
idac_n 0 inn dc {idc_n} ac 1 180 sin({idc_n} {-itone1} {ftone1})
itone_p 0 inp sin(0 {itone2} {ftone2})
itone_n 0 inn sin(0 {-itone2} {ftone2})
* dac_start=0 holds the DAC back while the supplies ramp and lets it in from 0.5 to 1.5 us, for
* power-up runs whose DAC would otherwise drive inp far above the supply before the mirror is up
.param dac_start=1
iramp_p inp 0 pwl(0 {idc_p*(1-dac_start)} 0.5u {idc_p*(1-dac_start)} 1.5u 0)
iramp_n inn 0 pwl(0 {idc_n*(1-dac_start)} 0.5u {idc_n*(1-dac_start)} 1.5u 0)
rdac_p inp 0 200k noisy=0
rdac_n inn 0 200k noisy=0
cdac_p inp 0 1p
cdac_n inn 0 1p

* mixer per side: 25 Ohm and 2 pF to 1.2 V, noiseless
rmix_p outp mix_p 25 noisy=0
rmix_n outn mix_n 25 noisy=0
cmix_p outp 0 2p
cmix_n outn 0 2p
vmix_p mix_p 0 1.2
vmix_n mix_n 0 1.2

* trim code from sg13g2 buffers on vddl
vtrim0 trim0_in 0 {vddl*(code-2*floor(code/2))}
vtrim1 trim1_in 0 {vddl*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_in 0 {vddl*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_in 0 {vddl*floor(code/8)}
xbuf_t0 trim0 trim0_in vddl 0 sg13g2_buf_1
xbuf_t1 trim1 trim1_in vddl 0 sg13g2_buf_1
xbuf_t2 trim2 trim2_in vddl 0 sg13g2_buf_1
xbuf_t3 trim3 trim3_in vddl 0 sg13g2_buf_1

* modes from sg13g2 buffers on vddl: wide 0 is the 5 MHz corner, gain 0 to 3 the steps 0 to -18 dB
.param wide=0 gain=0
vwide wide_in 0 {vddl*wide}
vgain0 gain0_in 0 {vddl*(gain-2*floor(gain/2))}
vgain1 gain1_in 0 {vddl*floor(gain/2)}
xbuf_w wide wide_in vddl 0 sg13g2_buf_1
xbuf_g0 gain0 gain0_in vddl 0 sg13g2_buf_1
xbuf_g1 gain1 gain1_in vddl 0 sg13g2_buf_1

* enables: the deck drives ctl_bias, ctl_amp and ctl_out, and places the macro
xbuf_bias bias_en ctl_bias vddl 0 sg13g2_buf_1
xbuf_amp amp_en ctl_amp vddl 0 sg13g2_buf_1
xbuf_out out_en ctl_out vddl 0 sg13g2_buf_1

