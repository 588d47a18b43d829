txfilter loop gains: mirror, conditioner and common-mode loops
.include cells.inc
.include fixture.inc

vctl_bias ctl_bias 0 {vddl}
vctl_amp ctl_amp 0 {vddl}
vctl_out ctl_out 0 {vddl}

* the macro's own wiring, with every loop cut where its amplifier input is driven
xls_bias vdda vddl 0 bias_en ben benb level_shift
xls_amp vdda vddl 0 amp_en aen aenb level_shift
xls_out vdda vddl 0 out_en oen oenb level_shift
xls_t0 vdda vddl 0 trim0 t0 t0b level_shift
xls_t1 vdda vddl 0 trim1 t1 t1b level_shift
xls_t2 vdda vddl 0 trim2 t2 t2b level_shift
xls_t3 vdda vddl 0 trim3 t3 t3b level_shift
xls_w vdda vddl 0 wide wd wdb level_shift
xls_g0 vdda vddl 0 gain0 g0 g0b level_shift
xls_g1 vdda vddl 0 gain1 g1 g1b level_shift
xbias vdda 0 ben benb vcm ib_mp ib_mn ib_cp ib_cn ib_cm bias
xmirror_p vdda 0 inp bp bfbp vip vcm cms_in ib_mp aen aenb t0 t1 t2 t3 wd wdb g0 g0b g1 g1b mirror
xmirror_n vdda 0 inn bn bfbn vin vcm cms_in ib_mn aen aenb t0 t1 t2 t3 wd wdb g0 g0b g1 g1b mirror
xcond vdda 0 vip vin xp xn xfbp xfbn outp outn vcm ib_cp ib_cn aen aenb oen oenb t0 t1 t2 t3 wd wdb conditioner
xcmfb vdda 0 vip vin xfbp xfbn cms ib_cm aen aenb cmfb

* Middlebrook injection: v(load) - v(driver) = va, ib into the driver side
vmir_p bfbp bp dc 0 ac 0
vmir_n bfbn bn dc 0 ac 0
imir_p 0 bp dc 0 ac 0
imir_n 0 bn dc 0 ac 0
vcon_p xfbp xp dc 0 ac 0
vcon_n xfbn xn dc 0 ac 0
icon_p 0 xp dc 0 ac 0
icon_n 0 xn dc 0 ac 0
vcm_loop cms_in cms dc 0 ac 0
icm_loop 0 cms dc 0 ac 0

.include trim.inc

* each case writes both sides' driver and load voltages under voltage injection and both
* cut currents under current injection; stab.py forms the loop gain of the injected mode
.control
* one operating point a run: stab.py sets the DAC through idc_p and idc_n and
* names the point below; a fresh run at each point starts its operating point
* cold, which converges directly, while a point reached from another in the
* same run left later analyses in slow gmin stepping
set point = quiescent
alter idac_p ac = 0
alter idac_n ac = 0
set loops = ( mir con )
set drivers = ( bp xp )
set loads = ( bfbp xfbp )
set drivers_n = ( bn xn )
set loads_n = ( bfbn xfbn )
set modes = ( dm cm )
set others = ( -1 1 )
set checknodes = ( vcm vip vin xp xn cms bp bn ib_mp ib_mn ib_cp ib_cn ib_cm xmirror_p.gn xmirror_p.gp xmirror_n.gn xmirror_n.gp )
op
foreach node $checknodes
  let level = (v($node) - 1) * 1e6
  echo "opcheck $point $node $&level"
end
destroy

foreach which 1 2
  set loop = $loops[$which]
  set driver = $drivers[$which]
  set load = $loads[$which]
  set driver_n = $drivers_n[$which]
  set load_n = $loads_n[$which]
  foreach kind 1 2
    set mode = $modes[$kind]
    set other = $others[$kind]
    alter v{$loop}_p ac = 1
    alter v{$loop}_n ac = $other
    ac dec 20 10k 3g
    wrdata stab.{$point}.{$loop}.{$mode}.v.txt v($driver) v($driver_n) v($load) v($load_n)
    destroy
    alter v{$loop}_p ac = 0
    alter v{$loop}_n ac = 0
    alter i{$loop}_p ac = 1
    alter i{$loop}_n ac = $other
    ac dec 20 10k 3g
    wrdata stab.{$point}.{$loop}.{$mode}.i.txt i(v{$loop}_p) i(v{$loop}_n)
    destroy
    alter i{$loop}_p ac = 0
    alter i{$loop}_n ac = 0
  end
end

alter vcm_loop ac = 1
ac dec 20 1k 3g
wrdata stab.{$point}.cmfb.cm.v.txt v(cms) v(cms_in)
destroy
alter vcm_loop ac = 0
alter icm_loop ac = 1
ac dec 20 1k 3g
wrdata stab.{$point}.cmfb.cm.i.txt i(vcm_loop)
destroy
alter icm_loop ac = 0
.endc
.end
