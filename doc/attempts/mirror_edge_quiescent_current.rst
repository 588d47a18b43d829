Mirror HD3 at 4.5 MHz: output stage current
===========================================

The mirror OTA's class A/B bias diodes (xabn1, xabp1) were narrowed to two thirds, which raises
the output stage's quiescent current by about 1.5 times and the off device's least current at
full swing from 37 to 61 uA (N) and from 24 to 45 uA (P) at slow.

.. list-table::
   :header-rows: 1

   * - variant
     - HD3 alone, full scale, slow
   * - as drawn
     - -54.3 dBc
   * - quiescent current 1.5 times
     - -58.6 dBc

The gain of 4.3 dB costs the output stage and both replicas, about 3 times the added quiescent
current, or roughly 0.25 mA for both sides at tt against the 0.06 mA allowed. A larger least
current alone does not remove the error at b, because the gate charge still passes through the
floating pair. The variant was not kept.
