Band edge: follower loop bandwidth
==================================

With xcf at 20.9 pF the band-edge IM3 and the amplitude at slow follow the follower's loop gain
at 4 to 5 MHz, about 25 in class A and 45 at full scale at slow. The gain rests on the rail
capacitors xcn and xcp, which set the loop's unity gain at the full-scale peaks, where the on
device's gm is highest. Three ways to raise the gain at the band edge were tried, each with the
conditioner loop at tt (``signoff sim signoff/txfilter.toml stab --corner tt --schematic``) and the
conditioner alone at slow with two tones at 4.0 and 4.4 MHz at half full scale
(``benches/block/conditioner_4m5.sp`` with a second source).

.. list-table::
   :header-rows: 1

   * - variant
     - IM3, block at slow
     - im3_edge, chain at slow
     - loop at tt, quiescent
     - loop at tt, positive peak
   * - as drawn (xcn 1.45 pF, xcp 2.1 pF, 180 Ohm zeros)
     - -49.6 dBc
     - -49.0 dBc (code 0), -44.2 dBc (code 1)
     - 65.9 deg, 14.6 dB, 135 MHz
     - 51.7 deg, 10.8 dB, 240 MHz
   * - rail capacitors at 0.7 of their value
     - -51.9 dBc
     - -51.1 dBc (code 0), -45.4 dBc (code 1)
     - 56.5 deg, 12.9 dB
     - 40.4 deg, 9.2 dB
   * - rail capacitors at 0.5
     - -53.8 dBc (with the 500 Ohm zeros, which leave it unchanged at 0.7)
     - -52.7 dBc (code 0)
     - 48.6 deg, 11.1 dB, 183 MHz
     - 31.2 deg, 7.3 dB, 300 MHz
   * - rail capacitors at 0.7, zeros 500 Ohm
     - -51.9 dBc
     -
     - 61.9 deg, 10.5 dB, 181 MHz
     - 39.3 deg, 6.5 dB, 333 MHz
   * - rail capacitors at 0.5, zeros 500 and 800 Ohm
     - -53.8 dBc
     -
     - 53.1 and 52.6 deg
     - 32.9 and 27.3 deg
   * - folding branches 1.4 times (xm3, xm4 at 80 um, floating pair scaled), rails as drawn
     - -49.2 dBc
     -
     - 68.4 deg, 14.9 dB, 133 MHz
     - 54.3 deg, 11.1 dB, 245 MHz
   * - folding branches 1.4 times, rails at 0.7
     - -51.4 dBc
     -
     - 59.5 deg, 13.4 dB, 158 MHz
     - 43.3 deg, 9.7 dB, 277 MHz

With xcf at 28.5 pF on the extracted core the loop read 46.6 deg at the positive peak at tt. The
input pair, widened to 180 um for the tail's headroom, put about 0.1 pF more gate capacitance on
X and more drain capacitance on the folding nodes, which made the loop's second pole. The last
variants narrow it again (runs on the schematic, slow at code 0 as the extracted core chooses):

.. list-table::
   :header-rows: 1

   * - variant
     - im3_edge at slow
     - loop at tt, quiescent
     - loop at tt, positive peak
   * - input pair 180 um, xcf 28.5 pF (as drawn then)
     - -47.9 dBc (extracted)
     - 65.9 deg, 14.6 dB
     - 51.8 deg, 10.8 dB (46.6 deg extracted)
   * - input pair 120 um
     - -47.9 dBc
     - 72.7 deg, 15.3 dB
     - 60.6 deg, 11.5 dB
   * - input pair 120 um, rail capacitors at 0.8
     - -49.2 dBc
     - 67.5 deg, 14.5 dB
     - 53.6 deg, 10.8 dB
   * - input pair 120 um, rail capacitors at 0.7
     - -50.0 dBc
     - 64.4 deg, 13.9 dB
     - 49.5 deg, 10.2 dB

The input pair at 120 um was kept with the rails as drawn, so the conditioner loop has its margin
back, and the tail runs at a third of its density to keep 53 mV at vcm - 0.52 V at slow. No rail
reduction was kept. Every variant that gains 2 dB or more at the band edge brings the loop at the
full-scale peaks near or under the 45 deg and 10 dB of the stability rows once extracted (the
extraction costs about 5 deg there). A lower series zero raises the unity gain with the peak gm
instead of adding phase, and more folding current (84 uA more at tt) adds only 2.6 deg at the
peaks. The loop's gain at the band edge is bounded by gm1 gm_out R1 / (2 pi f C_g) at a fixed
margin at the peaks, so the remaining 2 to 3 dB at slow need the output stage's peak gm held down
(source degeneration of the output devices and their replicas alike) or a first stage with more gm
per unit of current.
