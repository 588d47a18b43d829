4.5 MHz full scale: output stage at half length and the OTA placed for the X swing
===================================================================================

The conditioner alone (``benches/block/conditioner_4m5.sp``) showed that the follower error at X
sets the distortion, and that its gain at 4.5 MHz rests on the output stage's gm against the load
on the gate lines. The gate lines carry the output devices and their replicas (645 um^2 of PMOS
gate on gp), so the output devices, the replicas and the class A/B stack copies were halved in
length at the same width. The gm per unit of gate capacitance roughly doubles, and the gate
compensation was left as drawn.

In the same revision every OTA device was placed for X at vcm +-0.52 V at slow:

.. list-table::
   :header-rows: 1

   * - device
     - change
     - worst margin at slow, full scale (before)
   * - xmnc
     - own gate line vbc (xmb9, xdc2, xrc), sn near 0.5 V instead of 0.9 V
     - 454 mV (14 mV)
   * - xmn
     - L = 0.5 um
     - 137 mV (497 mV)
   * - xmt
     - bias mirror at half density (xmb0, xmb1, xmb3, xmb8 at 8 um, xmt at 240 um)
     - 136 mV (86 mV)
   * - xm1, xm2
     - 180 um, lower vgs for the tail
     - 1.46 V
   * - xm9, xm10
     - vcn 80 mV higher (xmb6 at 0.6 um)
     - 138 mV (19 mV)
   * - xm3, xm4
     - vcp 0.1 V lower (xmb4 at 0.8 um)
     - 162 mV (64 mV)
   * - xmr, xmq
     - L = 0.5 um; replica cascode gates from a copy of vbc
     - 222 mV, 1.19 V

The DC follower sweep (``benches/block/conditioner_ota_range.sp``, slow) gives every stage at least
136 mV of margin over vcm +-0.55 V except the tail, with 55 mV at vcm - 0.52 V and 31 mV at
vcm - 0.55 V. The input pair's gm stays between 2.20 and 2.52 mS over the sweep.

Figures from ``signoff sim signoff/txfilter.toml BENCH --corner CORNER --schematic`` (conditioner on
its schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - hd3_dbc, 4.5 MHz full scale
     - -45.3
     - -46.2 (-37.9 before)
     - -49.5
   * - amp_error_pct
     - -1.24
     - -2.82 (-4.58 before)
     - -0.28
   * - X minimum and maximum, V
     - 1.216, 2.027
     - 1.017, 1.909
     - 1.415, 2.152
   * - conditioner loop, worst pm and gm
     - 49.7 deg, 10.6 dB
     - 52.1 deg, 10.5 dB
     - 48.9 deg, 12.9 dB
   * - out_dbc_hz at 30 MHz
     - -153.5
     - -155.4
     - -151.5
   * - gain, f3db, atten_30m
     - 12.02 dB, 4.93 MHz, 45.2 dB
     - 12.10 dB, 4.98 MHz, 45.5 dB
     - 11.87 dB, 4.91 MHz, 44.7 dB
   * - im3_dbc at 1.9 and 2.1 MHz, nominal and worst of five samples
     - -61.5, -58.2
     - -60.1, -57.2
     - -62.8, -61.0

Quiescent power at tt is 8.65 mW (8.37 mW before). The conditioner draws 1.457 mA at tt against
1.373 mA before: the output stages and P replicas 30 uA more (Iq 84 against 79 uA a side), the
tails 28 uA, the folding sources 24 uA, and the new cascode gate lines about 22 uA. On the
conditioner alone at slow, HD3 is -41.2 dBc (-35.3 dBc before), two tones at 4.0 and 4.4 MHz at half
full scale each give -49.9 dBc of IM3 (-42.5 dBc before), and the off output device falls to 5.7 uA
(N) and 13.3 uA (P) at the full-scale crossing, against an Iq of 49.4 uA.

The HD3 rows still miss at every corner, the amplitude row misses at slow, the loop margins at the
full-scale peaks are under the 50 deg and 12 dB design target (the specification's rows hold),
and the noise at fast is 1 dB short of the -153 dBc/Hz design target, because the shorter
replicas carry more gm for the same current. The gain at fast is 11.87 dB, and two of its ten mismatch samples fall
below 11.79 dB (the gain row is judged at typical only, where the ten samples span 11.87 to
12.14 dB).
