Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through the plan by hand or with small numeric models, and no circuit was simulated for the
review. A second reading of the plan added cases 10 and 11. Each row below names the testbench and
figure that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a symmetric class A/B law the output NMOS carries half of the R1 current, so an
       N-only replica of ratio 2 gives a chain gain of 6 dB and a 1 mA full scale.
     - high
     - Replica ratio k = 4, output quiescent current 0.2 to 0.3 mA per side. The (1 + k) gate
       load is counted in the conditioner loop.
     - ``ac.gain_db``, ``fullscale.amp_ma``
   * - 2
     - In power-down, and before the amplifiers wake, nothing sinks the DAC current. Node B
       charges past vdda, node A reaches about 4.5 V and 0.46 mA flows into vdda.
     - high
     - High-voltage NMOS dump switches from each node B to vss, on until amp_en.
     - ``pd.idd_ua`` with the node A and B extremes printed, ``wake.wake_us``
   * - 3
     - With C_M across inp and inn, the boosted diode and R_M form an LC tank in common mode with
       11 to 18 deg of phase margin.
     - high
     - C_M is split into 19.9 pF per side to vss.
     - ``stab.pm_mirror_deg``, ``stab.gm_mirror_db`` (both loops cut, in phase and in antiphase)
   * - 4
     - v_in rises with (1 + s R2 C2). With R1 = 1.2 kOhm and c = 1 it reaches 1.1 V at 4 MHz at
       slow, the mirror replicas approach triode and their output conductance adds odd-order
       current.
     - medium
     - R1 = 0.9 kOhm and c = 0.25, cascoded mirror replicas and N-only output, conditioner OTA
       input range of vcm +-0.4 V at slow.
     - ``im3.im3_dbc`` with the v_in and X extremes printed
   * - 5
     - The IM3 contributors were added in power although they fall on the same frequencies with
       fixed phases.
     - medium
     - Budget in amplitude, -55.9 dBc in sum.
     - ``im3.im3_dbc`` at every corner
   * - 6
     - With the cmfb holding v_in at vcm, OTA offset leaves 0.83 uA per mV in each R1 and 5 mV
       gives -52.7 dBc of IM3 at the N-only output.
     - medium
     - The cmfb nulls the common mode of v_in - X, the R1 current. Offset reaching R1 budgeted
       below 2 mV.
     - ``im3.im3_dbc`` in the mismatch run (row im3_mismatch)
   * - 7
     - With clk stopped, a falling en clears only out_en and 2.2 mA keeps flowing.
     - medium
     - A falling en or rst_n clears every enable through the asynchronous reset.
     - ``pd.idd_ua`` (power-down entered with the clock stopped)
   * - 8
     - The output stage supplies the capacitive current of X and the replica copies it, a stopband
       floor of C_X/C1 that takes attenuation to 40.6 dB at slow.
     - medium
     - C_X held at or below 0.3 pF, or the Miller capacitor returned to a scaled dummy.
     - ``ac.atten_30m_db`` at slow
   * - 9
     - The noise split was made at 27 C. At the fast corner resistor and amplifier terms grow 1.44
       times and the split reaches -151.4 dBc/Hz before extraction.
     - medium
     - Split stated at the fast corner, OTA e_n at most 5 nV/rtHz at 27 C.
     - ``noise.out_dbc_hz`` at fast
   * - 10
     - X swings x R1 w R2 C2, which peaks near 0.89 of the corner at about +-0.45 V. An OTA with
       only +-0.4 V of range can clip on an in-band full-scale tone, while every large-signal row
       uses tones near 2 MHz.
     - medium
     - Conditioner OTA range of at least vcm +-0.5 V at slow, and a full-scale transient at
       4.5 MHz at slow with amplitude and distortion checked.
     - not built yet (listed in signoff/pending)
   * - 11
     - A 4 us wake record takes its final amplitude from its own last period. An error with a slow
       tail (3% at 3 us, 3 us time constant) reads as settled.
     - medium
     - The final amplitude comes from a second run in the same testbench with the enables held
       on from the operating point, at the same corner and trim code.
     - ``wake.wake_us`` (reference from the settled run, ``wake.final_ma``)
