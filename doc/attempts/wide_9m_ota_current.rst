Full-scale 9 MHz tone in the wide mode: conditioner OTA current
===============================================================

Attempt 1 for the row fullscale_9m_wide.

Both conditioner OTAs were given 30 % more bias current, an ideal 3 uA added to each 10 uA bias
input in a hand copy of the schematic, with the fullscale_4m5 testbench at 9 MHz in the wide mode
at slow (conditioner on its schematic, 1 ns step, code 1).

.. list-table::
   :header-rows: 1

   * - OTA bias
     - amplitude error
     - HD3 at the output
     - least output-stage current
     - quiescent power at tt
   * - as drawn
     - -5.39 %
     - -50.44 dBc
     - 6.9 uA
     - 8.708 mW
   * - 1.3 times
     - -2.89 %
     - -51.30 dBc
     - 13.0 uA
     - 10.15 mW

The error follows the loop's current, but the 0.44 mA that the step costs takes the macro 1.15 mW
over the 9 mW row at typical, where 88 uA are left. Within that budget the OTAs could take about
6 % more current, which leaves the error near -4.9 % at slow by the same slope. The variant was not
kept.
