4.5 MHz full scale at slow: output stage quiescent current
==========================================================

Attempt 2 of 3 for the rows fullscale_4m5 and hd3_4m5.

The conditioner OTA's class A/B output stage was run at 1.3, 1.5 and 2 times its quiescent current
(stack devices narrowed), in hand runs of the 4.5 MHz deck at slow with the conditioner on its
schematic at code 1.

.. list-table::
   :header-rows: 1

   * - output stage current
     - HD3 at the output
     - amplitude error
   * - as drawn
     - -37.9 dBc
     - -4.6 %
   * - 1.3 times
     - -39.7 dBc
     -
   * - 1.5 times
     - -41.1 dBc
     -
   * - 2 times
     - -44.1 dBc
     - -5.5 %
   * - 2 times, gate capacitors halved
     - -44.1 dBc
     -

HD3 falls about 6 dB for each doubling of the output stage's current, and the amplitude error grew.
The variant was not kept.
