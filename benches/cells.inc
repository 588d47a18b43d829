* models and cells for running a bench by hand at tt; signoff supplies its own

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4 rshunt=1e10

.include ../cells/cap_bank.spice
.include ../cells/mode_bank.spice
.include ../cells/level_shift.spice
.include ../cells/bias.spice
.include ../cells/mirror_ota.spice
.include ../cells/mirror.spice
.include ../cells/conditioner_ota.spice
.include ../cells/conditioner.spice
.include ../cells/cmfb.spice
.include $ROOT/cells/txfilter.spice
