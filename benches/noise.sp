txfilter output noise at 30 MHz
.include fixture.inc
xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter
.include cells.inc

vctl_bias ctl_bias 0 {vddl}
vctl_amp ctl_amp 0 {vddl}
vctl_out ctl_out 0 {vddl}

.include trim.inc

* the mixer port is 25 Ohm in parallel with 2 pF, so i = v / |z|
.control
op
foreach node xdut.vcm xdut.vip xdut.vin xdut.xp xdut.xn xdut.cms xdut.bp xdut.bn xdut.ib_mp xdut.ib_mn xdut.ib_cp xdut.ib_cn xdut.ib_cm xdut.xmirror_p.gn xdut.xmirror_p.gp xdut.xmirror_n.gn xdut.xmirror_n.gp
  let level = (v($node) - 1) * 1e6
  echo "opcheck quiescent $node $&level"
end
destroy
noise v(outp,outn) idac_p lin 3 29.9meg 30.1meg
setplot noise1
let zmix = 25 / sqrt(1 + (2 * pi * frequency * 25 * 2p) ^ 2)
let idiff = onoise_spectrum / zmix
let out_noise_a2_hz = idiff[1] ^ 2
let out_dbc_hz = 10 * log10(out_noise_a2_hz / ((2m) ^ 2 / 2))
print out_noise_a2_hz
print out_dbc_hz
.endc
.end
