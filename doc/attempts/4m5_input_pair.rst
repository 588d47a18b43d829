4.5 MHz full scale at slow: input pair and compensation
=======================================================

Attempt 3 of 3 for the rows fullscale_4m5 and hd3_4m5.

The conditioner OTA's first stage and compensation were varied at the output stage's own quiescent
current, in the same hand runs (4.5 MHz deck at slow, conditioner on its schematic, code 1; as drawn
-37.9 dBc and -4.6 %).

.. list-table::
   :header-rows: 1

   * - variant
     - HD3 at the output
     - amplitude error
   * - input pair current 2 times, folding sources grown with it
     - -42.7 dBc
     - -7.1 %
   * - input pair current 1.4 times
     - -37.2 dBc
     -
   * - gate capacitors half, a quarter
     - -38.7, -40.0 dBc
     -
   * - gp-gn capacitor removed (gate capacitors kept, grown)
     - -35.2, -32.7 dBc
     -
   * - folding branches 2 times, floating devices grown
     - -35.1 dBc
     -
   * - output devices and replicas 2 times as wide
     - -37.1 dBc
     -

HD3 falls about 5 dB for each doubling of the input pair's current, and the compensation moves it by
2 dB at most. -50 dBc needs about 12 dB, for example both currents doubled, which is about 3.4 mW
more at tt against the 0.6 mW left under the 9 mW row of quiescent power. Every variant that lowered
HD3 lowered the amplitude too. The rows stay open as out of reach within the power row, with their
best figures at slow on the extracted conditioner: -3.9 % and -35.1 dBc.
