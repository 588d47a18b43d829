Mirror HD3 at 4.5 MHz: gate load balance
========================================

A 0.48 pF capacitor (18 um square) was added from one output gate to vss, to balance the gate
charge of gp and gn so that the floating class A/B pair would carry less of it.

.. list-table::
   :header-rows: 1

   * - variant
     - HD3 alone, full scale, slow
   * - as drawn
     - -54.3 dBc
   * - 0.48 pF from gn to vss
     - -52.4 dBc
   * - 0.48 pF from gp to vss
     - -49.8 dBc

Both made HD3 worse, because the first stage must then supply more gate current through the same
nonlinear path. The variant was not kept.
