txfilter power-down current with the DAC running, entered with the clock stopped
.include cells.inc
.include fixture.inc
xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter
.include sequencer.inc
.param idc=0.5m idc_p=0.5m idc_n=0.5m clk_pulses=70 supply_start=0

* supplies ramp with en low, awake by 2.5 us, clock stops near 2.7 us, en falls at 3 us;
* the DAC sources its full-scale peak throughout
ven en_src 0 pwl(0 0 200n 0 202n {vddl} 3u {vddl} 3.002u 0)

* uic, because the power-down operating point leaves stacks of off devices to leakage;
* KLU only in runs that start with uic, since its operating points fail where the default
* solver's converge
* the cmfb capacitor and the bias lines discharge after en falls, so pd_post.py averages
* the supply current 10 to 12 us and 12 to 14 us after it and requires the two to agree
.control
option klu
save vdda#branch vmix_p#branch inp xdut.bp
tran 5n 17u 0 20n uic
meas tran awake_out avg i(vmix_p) from=2.6u to=2.9u
meas tran node_a_max max v(inp) from=3u to=17u
meas tran node_b_max max v(xdut.bp) from=3u to=17u
meas tran node_b_min min v(xdut.bp) from=3u to=17u
let idda = vdda#branch
wrdata pd_supply.txt idda
echo trim_code = 6
.endc
.end
