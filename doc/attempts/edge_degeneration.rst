Band edge: source degeneration of the output stage
==================================================

The band-edge IM3 and the amplitude at slow follow the follower's loop gain at 4 to 5 MHz, and
the rail capacitors xcn and xcp that set it are sized at the full-scale peaks, where the on
device's gm is highest (``edge_loop_bandwidth.rst``). A resistor in the source of each output
device holds the peak gm down more than the quiescent gm, so the rails can shrink for the same
unity gain at the peaks and the loop gain at the band edge rises over the rest of the cycle.

Every device on the gate lines was degenerated in proportion to its width, so the class A/B law
and the copy to the mixer keep their ratios:

.. list-table::
   :header-rows: 1

   * - device
     - source resistor (rppd)
     - reason
   * - xmn, xmp
     - 200 Ohm, 10 um by 7.4 um
     - the N and P gm laws match, so both take the same value
   * - xdn1, xdp1 (stack copies, 1/7)
     - 1.4 kOhm, 1.43 um by 7.4 um
     - Iq stays at its value
   * - xmr, xmq (replicas, 2 x)
     - 100 Ohm, two 200 Ohm pieces
     - the mixer copy keeps its ratio of two

At 0.5 mA the drop in the output device's resistor is 0.1 V, which comes out of xmn's drain margin
at the current peak. With 300 Ohm and the cascode gate line as drawn, xmn reached triode on the
full-scale tone at slow with the rails as drawn (margin -2 mV, HD3 -42.9 dBc on the block). The
output cascode gate line was therefore raised with the resistor: xrc and its replica copies xsr3
are 128 um long instead of 108 um at 200 Ohm (122, 132 and 135 um at 150, 250 and 300 Ohm), so sn
and the replica sources sit about 0.1 V higher. On the full-scale tone (``fullscale_4m5`` on the
schematic) xmn then keeps 129 mV at slow (132 mV as drawn), and xmnc 0.40 V at slow and 0.19 V at
fast.

Sizing
------

The gm of xmn (50 um by 0.5 um, vds 0.5 V, tt) with a source resistor, from the device alone
(``benches/block/conditioner_output_gm.sp``, where 1 Ohm stands for none):

.. list-table::
   :header-rows: 1

   * - source resistor
     - gm at 84 uA (Iq)
     - gm at 450 uA
   * - none
     - 1.13 mS
     - 3.14 mS
   * - 100 Ohm
     - 0.99 mS
     - 2.24 mS
   * - 200 Ohm
     - 0.88 mS
     - 1.73 mS
   * - 300 Ohm
     - 0.79 mS
     - 1.41 mS

At 200 Ohm the peak gm falls by 45 % and the quiescent gm by 22 %, so rails scaled with the peak
gm were expected to hold the unity gain at the peaks and raise the quiescent loop gain by about
2 dB. xmp (215 um by 0.5 um) reads within 7 % of xmn at every point.

Block runs
----------

The conditioner alone at slow (code 0), with two tones at 4.0 and 4.4 MHz at half full scale
(``benches/block/conditioner_edge.sp``, the 4.8 MHz product) and with the full-scale 4.5 MHz tone
(``benches/block/conditioner_4m5.sp``), each on a copy of the cells with the variant's values. k
scales the rails in capacitance and their zero resistors by 1/k unless noted. The loop is from ``signoff sim signoff/txfilter.toml stab --corner tt
--schematic``.

.. list-table::
   :header-rows: 1

   * - variant
     - IM3
     - HD3
     - off device minimum (N)
     - loop at tt, quiescent
     - loop at tt, positive peak
   * - as drawn
     - -48.8 dBc
     - -52.0 dBc
     - 7.7 uA
     - 72.6 deg, 15.1 dB, 126 MHz
     - 60.4 deg, 11.3 dB, 235 MHz
   * - no source resistors, k = 0.7, zeros 180 Ohm
     - -51.2 dBc
     - -53.9 dBc
     - 7.8 uA
     - 64.2 deg, 13.8 dB, 152 MHz
     - 49.2 deg, 10.1 dB, 270 MHz
   * - 7 Ohm source resistors, k = 0.5
     - -52.3 dBc
     - -56.9 dBc
     - 7.8 uA
     -
     -
   * - 300 Ohm, k = 1
     - -47.2 dBc
     - -46.1 dBc
     - 4.3 uA
     -
     -
   * - 300 Ohm, k = 0.5
     - -50.8 dBc
     - -49.1 dBc
     - 4.6 uA
     - 66.8 deg, 13.4 dB, 135 MHz
     - 60.7 deg, 11.8 dB, 190 MHz
   * - 300 Ohm, k = 0.42
     - -51.5 dBc
     - -49.7 dBc
     - 4.6 uA
     -
     -
   * - 300 Ohm, k = 0.35
     - -52.1 dBc
     - -50.2 dBc
     - 4.7 uA
     -
     -
   * - 250 Ohm, k = 0.42, zeros 360 Ohm
     - -51.6 dBc
     - -50.8 dBc
     - 4.9 uA
     -
     -
   * - 200 Ohm, k = 0.42
     - -51.8 dBc
     - -52.0 dBc
     - 5.3 uA
     - 61.9 deg, 12.0 dB, 160 MHz
     - 52.8 deg, 9.9 dB, 235 MHz
   * - 200 Ohm, k = 0.42, zeros 290 Ohm
     - -51.8 dBc
     - -52.0 dBc
     - 5.3 uA
     - 60.1 deg, 12.4 dB, 157 MHz
     - 50.9 deg, 10.5 dB, 227 MHz
   * - 200 Ohm, k = 0.35
     - -52.5 dBc
     - -52.6 dBc
     - 5.3 uA
     - 58.9 deg, 11.2 dB, 172 MHz
     - 48.9 deg, 9.1 dB, 252 MHz
   * - 150 Ohm, k = 0.35
     - -52.9 dBc
     - -53.8 dBc
     - 5.7 uA
     - 57.7 deg, 10.9 dB, 180 MHz
     - 46.1 deg, 8.5 dB, 271 MHz

The zero resistors do not move the block figures, only the loop.

Chain runs
----------

The best degenerated variant (200 Ohm, xcn and xcp at 20.09 and 24.11 um square or 0.42 of their
value, zeros 290 Ohm at 2 um by 2.24 um) against the cells as drawn and against the rails at 0.7
without resistors, on the schematic (``signoff sim signoff/txfilter.toml BENCH --corner CORNER
--schematic --samples 0``). The schematic at slow
chooses code 1, where the extracted core chooses code 0, so slow was also run with the trim search
held at code 0 (a local change to the search, not kept).

.. list-table::
   :header-rows: 1

   * - figure
     - as drawn
     - rails at 0.7
     - 200 Ohm, rails at 0.42
   * - im3_edge, tt (code 6)
     - -49.74 dBc
     - -51.29 dBc
     - -51.40 dBc
   * - im3_edge, slow, code 0
     - -48.53 dBc
     - -50.68 dBc
     - -50.94 dBc
   * - im3_edge, slow, code 1 (the schematic's own)
     - -43.71 dBc
     -
     - -45.25 dBc
   * - im3_edge, fast
     - -55.13 dBc (code 13)
     -
     - -53.01 dBc (code 12)
   * - fullscale_4m5 amplitude error, slow, code 0
     - -2.32 %
     - -1.90 %
     - -1.67 %
   * - fullscale_4m5 amplitude error, tt
     - -1.35 %
     - -1.15 %
     - -1.06 %
   * - hd3_4m5, slow, code 0
     - -52.17 dBc
     - -54.05 dBc
     - -51.89 dBc
   * - hd3_4m5, tt
     - -54.13 dBc
     - -55.08 dBc
     - -50.50 dBc
   * - hd3_4m5, fast
     -
     -
     - -53.08 dBc
   * - conditioner loop at the positive peak, tt
     - 60.4 deg, 11.3 dB
     - 49.2 deg, 10.1 dB
     - 50.9 deg, 10.5 dB
   * - conditioner loop at the positive peak, fast
     - 59.5 deg, 13.3 dB
     - 49.7 deg, 11.8 dB
     - 49.1 deg, 10.9 dB
   * - conditioner loop at the positive peak, slow
     -
     -
     - 54.2 deg, 11.1 dB
   * - noise at 30 MHz, tt
     - -153.53 dBc/Hz
     -
     - -153.80 dBc/Hz
   * - quiescent power, tt
     -
     -
     - 8.686 mW

The degenerated variant meets im3_edge on the schematic at tt and at slow with code 0, with the
loop at 50.9 deg at the positive peak at tt, but only 49.1 deg at fast. Against the rails at 0.7
without resistors, which hold the peaks at about the same margin, it gains 0.1 dB of IM3 at tt,
0.3 dB at slow and 0.2 % of amplitude, and loses 2.2 dB of HD3 at slow and 4.6 dB at tt, where
hd3_4m5 is left 0.5 dB inside its limit. The variant was not kept, and the cells stay as drawn.

Why the gain is small
---------------------

At the same margin at the peaks the degenerated loop has about the quiescent unity gain of the
plain rail reduction (157 MHz against 152 MHz), so degeneration buys almost nothing over a plain
rail reduction. Two effects take the expected 2 dB:

- The device gates (output devices, replicas and stack copies) load gn and gp beside the rails,
  not behind the zeros. Zero resistors scaled up with the smaller rails form a pole with that gate
  load, which at k = 0.42 and 430 Ohm left 9.9 dB of gain margin at the peaks, and at 290 Ohm the
  zeros give less phase, so the peaks need a lower unity gain (227 MHz against 270 MHz for the
  plain rails) for the same margin.
- The off device falls further at each crossing (4.9 against 7.4 uA at slow), because the on
  device's gate must also move by its resistor's drop, so the first stage drives more current into
  the gate lines and the floating pair turns harder off. HD3 of the full-scale tone grows with the
  resistor, and 300 Ohm leaves it near -50 dBc on the block even with the rails at 0.35.

The first-stage direction (more gm per unit of current) was not tried: the input pair runs at a
gm/ID of about 15 already, and a wider pair adds gate capacitance on X and drain capacitance on the
folding nodes, which ``edge_loop_bandwidth.rst`` found to set the loop's second pole.
