Gain steps: mirror loop in the -18 dB step against the model's mirror fit
=========================================================================

The longer units of the gain steps load gn and gp with more gate capacitance at code 0, and each
lower step switches part of it off. The mirror loop is therefore slowest at code 0, where the
model testbench fits the mirror with a second-order section (0.3 dB up to 60 MHz), and fastest
at code 3, where its gain margin is smallest. The Miller capacitors of the mirror OTA were the
only variable tried.

.. list-table::
   :header-rows: 1

   * - Miller capacitors
     - mirror fit at tt, slow, fast
     - mirror loop at code 0, tt
     - mirror loop at code 3, tt
   * - 0.22 pF
     - 0.30 dB (over), not run, not run
     - 70.1 deg, 18.8 dB, 52 MHz (schematic)
     - 69.4 deg, 12.6 dB, 81 MHz (schematic)
   * - 0.15 pF
     - 0.279 dB, 0.32 dB (over), not run
     - 67.7 deg, 17.7 dB
     - not run
   * - 0.1 pF (kept)
     - 0.262, 0.300, 0.204 dB
     - not run at tt; 69.1 deg and 16.8 dB at slow, 58.8 deg and 18.9 dB at fast
     - 52.7 deg, 9.85 dB (under 10 dB), 121 MHz

Figures are from ``model`` and ``stab`` with the conditioner extracted, unless marked schematic.
No single value holds the fit at slow and 10 dB of gain margin at code 3, so 0.1 pF was kept for
the default mode's locked rows, and the code 3 gain margin stands at 9.85 dB. A capacitance that
is switched onto gn and gp as the groups switch off, so that the loop sees the same gate load in
every step, is the change that addresses the cause. It was not built.
