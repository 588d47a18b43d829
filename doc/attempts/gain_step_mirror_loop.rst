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
   * - 0.1 pF
     - 0.262, 0.300, 0.204 dB
     - not run at tt; 69.1 deg and 16.8 dB at slow, 58.8 deg and 18.9 dB at fast
     - 52.7 deg, 9.85 dB (under 10 dB), 121 MHz
   * - 0.1 pF with dummy gate loads (kept)
     - 0.260, 0.288 dB, not run
     - 65.99 deg, 16.19 dB, 68 MHz
     - 63.6 deg, 16.78 dB, 62 MHz

Figures are from ``model`` and ``stab`` with the conditioner extracted, unless marked schematic.
Without dummies, no single value held the fit at slow and 10 dB of gain margin at code 3, so
0.1 pF was kept for the default mode's locked rows, and the code 3 gain margin stood at 9.85 dB. A capacitance that
is switched onto gn and gp as the groups switch off, so that the loop sees the same gate load in
every step, is the change that addresses the cause.

Dummy gate loads
----------------

The mirror now carries a dummy MOS capacitor for each switched group, of the group's own N and P
device size, switched onto gn and gp when the group turns off and held on its rail otherwise.
Dummy 0 (60 units) is on when g0 or g1 is high, dummy 1 (30 units) when g1 is high and dummy 2
(15 units) when both are. Each dummy's switch is in series with the dummy only, so no
conducting unit sees it. The cascode lines were left as they are, since the OTA does not drive
them. With the 0.1 pF Miller capacitors unchanged, the loop at code 3 moved from 52.7 deg,
9.85 dB and a 121 MHz crossing to 63.6 deg, 16.78 dB and 62 MHz (``stab``, tt, extracted
conditioner). A dummy at zero drain voltage has the whole channel capacitance, against
about two thirds for a unit in saturation, so code 3 loads gn and gp a little more than code 0
does, and its crossing is the lower (62 against 68 MHz).

The default mode's model figures held: mirror fit 0.260 dB at tt and 0.288 dB at slow, model
agreement 0.38 and 0.44 dB (``model``, extracted conditioner). In the wide mode the model
testbench stopped at the mirror fit at both corners (0.49 dB at tt, 0.52 dB at slow).
The steps at tt moved by less than 0.011 dB, to 6.017, 12.037 and 18.056 dB (``gain_steps``,
extracted conditioner). IM3 at code 3 at slow went from -66.2 to -62.1 dBc and the mirror's own
from -73.8 to -66.5 dBc (``im3_step``, extracted conditioner), against the specification's
-50 dBc. The dummies' gate charge must be delivered by the OTA's first stage, as the units' own
is at code 0.
The wide-mode fit miss predates the dummies, since the design before them gives 0.48 dB at tt
(``model --at wide=1``, extracted conditioner), so the dummies do not cause it.

Code 3 at slow and fast was run only in the mirror's block testbench (``mirror_loop.sp`` with the
gain pins at code 3, the corner's models, supply and temperature, schematic, loop broken at b).
Its worst margins over the three DAC currents are given below, and ``stab`` was not run at these
corners.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0
     - code 3
   * - tt
     - 66.9 deg, 16.3 dB, 69 MHz
     - 64.9 deg, 17.1 dB, 62 MHz
   * - slow
     - 68.7 deg, 14.7 dB, 86 MHz (two of three currents)
     - 65.1 deg, 16.7 dB, 78 MHz
   * - fast
     - 65.3 deg, 18.9 dB, 49 MHz
     - 63.9 deg, 19.0 dB, 44 MHz
