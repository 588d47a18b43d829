4.5 MHz full scale at slow: wider floating class A/B pair
=========================================================

The floating class A/B devices xmfp and xmfn and their stack copies xdp2 and xdn2 were made four
times wider at the same currents, which moves them towards weak inversion, so their gate-source
step between quiescent and peak current is smaller and the off output device is held higher. Run
on the conditioner alone at slow (``benches/block/conditioner_4m5.sp``), full scale.

.. list-table::
   :header-rows: 1

   * - variant
     - HD3 at the output
     - off device minimum, N and P
   * - as drawn
     - -35.3 dBc
     - 9.1 and 11.5 uA
   * - floating pair 4 times wider
     - -34.9 dBc
     - 17.5 and 15.3 uA

The off device's minimum rose to about a third of Iq (48.6 uA at slow) with no gain in HD3, in line
with the earlier run with twice the folding current. The floating pair still turns fully off at each
crossing. The minimum current is not what sets the error, so the variant was not kept.
