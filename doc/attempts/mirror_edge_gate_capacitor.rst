Mirror HD3 at 4.5 MHz: gate capacitor
=====================================

The mirror's own third harmonic at a full-scale 4.5 MHz tone was measured in the chain (hand run
of the fullscale_4m5 deck with the replicas' drain currents saved, extracted conditioner) and on
the mirror alone (``benches/block/mirror_4m5.sp``: the DAC model, R_M and C_M, the bias block, and
the conditioner's input load of R1, C1 and C2 with R2, X following the C2 R2 node).

.. list-table::
   :header-rows: 1

   * - corner
     - alone, full scale
     - alone, 0.1 of full scale
     - chain, full scale
     - chain, 0.1 of full scale
   * - tt
     - -58.6 dBc
     - -95.6 dBc
     - -58.7 dBc
     - -96.0 dBc
   * - slow
     - -54.3 dBc
     - -90.0 dBc
     - -54.3 dBc
     - -90.8 dBc
   * - fast
     - -66.2 dBc
     - -105.0 dBc
     - -66.1 dBc
     - -105.0 dBc

HD3 falls by 36 to 39 dB for 20 dB less level, which is a weak nonlinearity and not a crossover.
At 0.1 of full scale the mirror stays near -90 dBc at slow, so it plays no part in the chain's
-48.9 dBc there. With v_in held at vcm the block gives -54.5 dBc at slow, so the replicas' drain
swing is not the cause either.

The third harmonic comes from the error at node b. At slow it carries 0.78 mV at 13.5 MHz, and
C_M turns that into the current that the replicas copy (about 0.6 mS at 13.5 MHz through R_M and
C_M), which accounts for the whole -54 dBc. The error is what the first stage needs to move the
output gates. The P gate swings about twice as far as the N gate, so the floating class A/B pair
carries the difference in gate charge between gp and gn, and its gm moves with the swing. The
gp-gn capacitor (xcf) takes that charge instead.

.. list-table::
   :header-rows: 1

   * - xcf
     - HD3 alone at slow
     - at tt
     - at fast
   * - 0.05 pF
     - -49.0 dBc
     -
     -
   * - 1.7 pF (as drawn)
     - -54.3 dBc
     - -58.6 dBc
     - -66.2 dBc
   * - 3.4 pF
     - -57.4 dBc
     -
     -
   * - 6.8 pF
     - -61.4 dBc
     - -67.2 dBc
     - -77.3 dBc
   * - 10.1 pF
     - -64.6 dBc
     - -70.5 dBc
     -
   * - 13.6 pF
     - -67.3 dBc
     -
     -

The block loop testbench (``mirror_loop.sp``) gives the same margins at 1.7 and 6.8 pF (74 to 81
deg, 12.6 to 14.4 dB at tt and slow). The capacitor draws no current. xcf is now 10.1 pF (83 um
square, 6900 um^2 per side). In the chain at 10.1 pF the mirror's HD3 is -70.5, -64.6 and -80.4 dBc
at tt, slow and fast at full scale, and the stab testbench gives the mirror loops 72.5, 77.4 and
66.7 deg with 14.0, 14.6 and 14.7 dB.

Wake-up at slow reads a peak share of 1.0003 with 10.1 pF and 1.0002 with 6.8 pF, against 0.9999
before (wake testbench, extracted conditioner); tt and fast read 1.0000. The first crest after out_en is unchanged (1.98906
mA interpolated against 1.98883 mA sampled before), but the settled crest falls by 0.53 uA, since
the mirror's own harmonics no longer add to it. The margin was taken by the transient that
follows out_en in the conditioner, which the mirror's distortion had hidden.
