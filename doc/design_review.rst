Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through the plan by hand or with small numeric models, and no circuit was simulated for the
review. A second reading of the plan added cases 10 and 11. The first cut was then read against its
netlists and a whole sign-off run (cases 12 to 19), and the plan for the drawn core by one more
reviewer (cases 20 to 24). The folded output stage replaced the N-only output after three recorded
N-only attempts, and its plan was reviewed once more by a reviewer who had only the specification and
the changed plan (cases 25 to 29). The mirror's cascode lines were then moved onto vcm, and that
change was reviewed by one more reviewer with only the specification and a description of the change,
who worked cases with small ngspice decks of assumed sizes (cases 30 to 32). The built macro was
then read at the band edge, against hand runs of the 4.5 MHz testbench at slow at four levels and at
tt, and against the plan's input range (cases 33 to 38). The plan for the corner mode and the gain
steps came with four cases of its own (cases 39 to 42). The crossing of ss, 3.0 V and 125 C then
missed the IM3 row (case 43), and the change to the conditioner's replica cascode line was reviewed
by one more reviewer with only the specification and the changed plan, who worked cases with
reduced ngspice testbenches of the output stage (case 44). Each row names the testbench and figure
that covers the case.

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
     - ``pd.idd_ua`` (power-down entered with the clock stopped), ``logic.failures`` (en toggling with the clock stopped, every clear within 1 ns) and the planted fault ``wake_seq_en_clear``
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
     - ``fullscale_4m5.amp_error_pct`` and ``fullscale_4m5.hd3_dbc`` at slow (project rows)
   * - 11
     - A 4 us wake record takes its final amplitude from its own last period. An error with a slow
       tail (3% at 3 us, 3 us time constant) reads as settled.
     - medium
     - The final amplitude comes from a second run in the same testbench with the enables held
       on from the operating point, at the same corner and trim code.
     - ``wake.wake_us`` (reference from the settled run, ``wake.final_ma``)
   * - 12
     - IM3 at full swing off the typical corner: -49.6 dBc at slow, where the mirror's main replica devices leave saturation at the v_in extremes, and -49.3 at fast, where the mirror and the conditioner's class A/B law take about half each. At ff, 3.0 V, 125 C with wcs passives, -46.4 dBc.
     - high
     - vcm at half the supply, the folded output (cases 25 to 29), mirror replicas at least 50 mV in saturation at the peaks, and the mirror's own IM3 printed beside the chain's.
     - ``im3.im3_dbc`` and ``im3.mirror_im3_dbc`` at every corner, crossed-corner record in the design notes
   * - 13
     - The noise, im3 and stab operating points are found only by ngspice's transient fallback, and at ss with bcs passives two of five mismatch samples found none.
     - high
     - Traced by hand-run decks to ngspice's cold start, not to a second state of the circuit (design notes, operating points by transient fallback). Every analysis of the ac, noise, im3 and stab testbenches now starts from node sets taken at the end of a power-up transient of its own deck, and the noise and stab testbenches compare key nodes with a further 2 us of settling.
     - ``noise``, ``im3`` and ``stab`` at every corner, five mismatch samples at slow outside CI
   * - 14
     - At out_en the output jumps to 1.75 times the full-scale amplitude and stays distorted for about 1 us (wake testbench at slow).
     - medium
     - Turnaround diodes held at vss until out_en, replica cascode gates released from a settled line, peak printed and limited to the full-scale amplitude. Later: the P replicas' cascodes held off until out_en, the off trim steps' plates tied, and out_en moved to 1.86 us after en, once the common-mode loop has settled (design notes, turn-on peak).
     - ``wake.peak_share`` (project row), ``wake.ready_error_pct``
   * - 15
     - Margins at the edge: conditioner loop 10.5 dB at fast, cmfb 10.4 dB at slow, wake-up 2.98 us at slow, noise -151.7 dBc/Hz at fast, all before layout.
     - medium
     - Design targets before drawing: 50 deg and 12 dB, 2.7 us, -153 dBc/Hz at fast.
     - ``stab``, ``wake`` and ``noise`` rows, schematic and extracted
   * - 16
     - The stability testbench copies the top's wiring by hand, and a change to the top leaves the copy stale with no failure.
     - low
     - A pytest test compares the copy with the top except for the loop cuts.
     - ``tests/test_stab_wiring.py``
   * - 17
     - Power-down current is averaged 1.0 to 1.5 us after en falls, while the cmfb capacitor and the bias lines may still discharge.
     - low
     - Averaged once every node has settled.
     - ``pd.idd_ua`` at every corner
   * - 18
     - benches/ac.py builds its own deck beside benches/chain.py.
     - low
     - One deck builder.
     - ``ac`` testbench
   * - 19
     - Crossed corners were never run.
     - medium
     - Each block's shortest testbench run once outside CI at sf, fs, ss with bcs, ff with wcs, ff at 3.0 V and 125 C, ss at 3.6 V and -40 C.
     - crossed-corner record in the design notes
   * - 20
     - The replica ratio of 4.02 cannot be drawn from equal unit fingers, and LVS accepts it against 4.00, so schematic and extracted gain would differ silently.
     - high
     - Every replica ratio is exact in schematic and layout (2 x the output devices, 1:1 turnaround), drawn from equal unit fingers.
     - ``ac.gain_db`` on the extracted core
   * - 21
     - A first-order mirror in the model cannot follow the loop's peaking near 30 MHz, and every 0.1 pF at X moves attenuation by about 1 dB.
     - high
     - The model takes a second-order mirror section fitted from a mirror AC run with R_M and C_M, and the follower's closed loop, C_X and C_p from the extracted conditioner through its X and XFB ports. The follower's loop gain through the X and XFB link never crosses unity (R1 drives v_in, which reaches the positive input through C2), so its closed loop V_X/V_p is fitted instead of a unity-gain frequency.
     - ``model.atten_error_db`` at tt, slow and fast
   * - 22
     - A fault patched into the conditioner's schematic never reaches a simulation once it is extracted, and an R2 slip is absorbed by the trim.
     - medium
     - The model-moving fault is planted in a block that stays on its schematic (the mirror's C_M bank at a tenth, ``mirror_cm_decimal``, which fails ``atten_30m`` and moves the model's attenuation at 30 MHz by 9.9 dB at tt); the layout fault is caught by LVS. The mirror OTA's compensation at a quarter was tried first: it fails ``gm_mirror`` at tt but moves attenuation at 30 MHz by 0.03 dB, because the mirror's loop then peaks above 100 MHz.
     - faults of each configuration
   * - 23
     - Full scale at 4.5 MHz at slow takes v_in to about +-0.62 V and X to +-0.55 V, beyond an OTA range of vcm +-0.5 V.
     - high
     - OTA range at least vcm +-0.6 V at slow, mirror margin judged at the 4.5 MHz extremes.
     - 4.5 MHz full-scale testbench at slow (project rows)
   * - 24
     - ready rises about 1.7 us after en while the output reaches 1% only at 2.4 to 3.0 us.
     - high
     - ready rises only once the output is within 1%; the sequencer's steps follow the wake runs, and the model's enable settling comes from block transients at the corner.
     - ``wake.ready_error_pct`` (project row), ``logic.failures`` (amplitude at each ready rise, on the model)
   * - 25
     - With the folded output, replica gates held at vss in power-down turn the P replicas fully on (10 to 18 mA from vdda at 125 C).
     - high
     - The P replicas share the OTA's gp line, which is pulled to vdda in power-down, and the turnaround diodes are held at vss until out_en.
     - ``pd.idd_ua`` at every corner, ``wake.peak_share``
   * - 26
     - An N replica whose drain sits at the output cascode's source while the output NMOS drains at X copies 1.8 instead of 2 (large NMOS drain sensitivity), which moves the gain below 11.79 dB and adds IM3.
     - high
     - The output NMOS is cascoded on a line copied from the replica's own gate line, so both drains sit at the same voltage; each turnaround has its own cascode pair, so its diode and output drains match at every current.
     - ``ac.gain_db`` with mismatch, ``im3.im3_dbc``
   * - 27
     - The IM3 budget took -62 dBc for the follower's own error, while the recorded figures are -55 to -58 dBc.
     - medium
     - Budget uses the measured figures. The output-stage Iq was raised, which the folded output allows.
     - ``im3.im3_dbc`` at every corner
   * - 28
     - The power budget did not add up (2.65 mA at 3.3 V is 8.85 mW, not 7.9) and left out the new bias branches.
     - medium
     - Budget corrected against the measured quiescent power.
     - ``power.quiescent_mw``
   * - 29
     - The specification names an N-only output. The folded output also copies the PMOS and turns it around, so it departs from the specification's wording; the sign of the output was not stated.
     - medium
     - The departure is stated plainly in the README and the design notes with its reason (IM3 at every corner) and the three recorded N-only attempts. The output still sinks only, through NMOS devices. outp sinks more as inp rises.
     - ``fullscale.amp_ma``, ``ac.gain_db``
   * - 30
     - With a PMOS line generator whose follower is the smaller device, vbpc sits 73 to 107 mV above vcm rather than below it, and at ss, 125 C, 3.0 V the P replica enters triode (-43 mV) at 0.55 mA.
     - medium
     - The generator as built has follower and diode of equal size at equal current (8u/1u, 5 uA each). The chain's operating points put vbpc 46, 87 and 20 mV below vcm at tt, slow and fast (ac testbench node sets, CI run of 2026-12-21).
     - ``im3.mirror_sat_margin_v`` (204, 109 and 238 mV at tt, slow and fast, and -77, -26 and +21 mV at 3.0 V and 125 C, CI run of 2026-12-22 on commit c14d79d)
   * - 31
     - The NMOS line sits up to 70 mV below vcm at ss, 125 C, 3.0 V, which leaves the N replica +79 mV at 0.55 mA and under 50 mV above 0.61 mA at v_in = 0.79 V; the description gave no peak replica current.
     - low
     - Peak replica current is about 0.55 mA at full scale (183 uA quiescent). The N line's diode xln3 has 5 um in place of 10, which put vbnc 16 mV above vcm at that crossing and gave 83 mV of margin on commit b0daf12. The margin has since fallen (the gain steps' longer replica units cost 63 mV of it at slow): xrn is now 77 mV into triode at v_in = 0.88 V there, with the mirror's own IM3 at -58.1 dBc and the macro's at -54.0 dBc (CI run of 2026-12-22 on commit c14d79d; design notes, crossed corners).
     - ``im3.mirror_sat_margin_v`` and ``im3.im3_dbc`` at ss, 125 C, 3.0 V (row im3_low_hot)
   * - 32
     - If vcm came from a divider left on in power-down, 200 kOhm to vss would draw 18 uA at 3.6 V, and the OTA and both cascode lines wait for vcm at wake-up.
     - low
     - The vcm ladder is opened by its enable switches in power-down (bias block), and the wake-up includes vcm's return.
     - ``pd.idd_ua``, ``wake.wake_us``
   * - 33
     - Full-scale 4.5 MHz tone at slow: HD3 -35.1, -34.7 and -34.4 dBc at 1.0, 0.8 and 0.6 of full scale, hardly falling with the level. Each output device of the conditioner OTA swings from about 9 to 433 uA, and at each crossing the floating class A/B pair hands the gates' charge over within 30 ns while the follower's loop gain is lowest.
     - high
     - A 33.6 pF capacitor between the output gates holds them a fixed step apart at the signal frequency, so the floating pair no longer moves the gates' charge, and the output devices, replicas and stack copies are half as long (half the gate load for the same gm). The mirror OTA's own gate capacitor went from 1.7 to 10.1 pF. HD3 at 4.5 MHz now meets -50 dBc at every corner.
     - ``fullscale_4m5.hd3_dbc`` (row hd3_4m5) at tt, slow and fast with ``min_current_*`` and ``mirror_hd3_dbc``; HD3 against frequency and level in ``doc/records/edge_distortion.csv``
   * - 34
     - At 0.1 of full scale HD3 stays at -48.9 dBc at slow (-58.0 dBc at tt) with both output devices in class A, so a second mechanism acts even at small signal.
     - high
     - The conditioner OTA alone reproduced it (-49.6 dBc) and the mirror alone gave -90.8 dBc. It is the follower's error with a loop gain of about 20 at 4.5 MHz against the stage's moderate-inversion law, and it fell with the changes of case 33.
     - level sweep at 4.5 MHz in ``doc/records/edge_distortion.csv`` (``make records``), ``benches/block/conditioner_4m5.sp``
   * - 35
     - The amplitude of a full-scale 4.5 MHz tone lies 3.9 % under the AC response at slow (-0.4 % at 0.1 of full scale), a compression setting in with the crossover.
     - high
     - Partly mended by the changes of case 33. The rest comes from the follower's loop gain at the band edge, which is about twice as high at full scale as at the quiescent point, so the large tone sees a different biquad. Open in signoff/pending with four recorded attempts.
     - ``fullscale_4m5.amp_error_pct`` (row fullscale_4m5) at tt, slow and fast
   * - 36
     - At the X valley (1.005 V, slow) the output cascode xmnc keeps 100 mV from drain to source at peak current, about its saturation voltage, and the input pair's tail falls to 0.24 V.
     - high
     - xmnc has its own gate line (xmb9, xdc2, xrc) that holds sn near 0.5 V, and the replica cascode gates copy it. The tail runs at a third of its density.
     - ``fullscale_4m5.stack_margin_*`` at tt, slow and fast, ``benches/block/conditioner_ota_range.sp``
   * - 37
     - The folding sources xm3 and xm4 keep 0.29 to 0.40 V from source to drain at slow, about their saturation voltage.
     - medium
     - The folding nodes sit 0.1 V lower (xmb4 at 0.8 um) and the sinks' drains 80 mV higher (xmb6 at 0.6 um). The folding sources keep 165 mV of margin over vcm +-0.55 V at slow.
     - ``benches/block/conditioner_ota_range.sp`` (margin_folding, margin_load)
   * - 38
     - The plan gave the conditioner OTA an input range of vcm +-0.4 V at slow, narrower than the X swing at the band edge (+-0.46 V, up to +-0.52 V with the resistors at their slow spread); the input stage would limit HD3 once the output stage is mended.
     - high
     - The input pair, tail and first-stage load are placed for vcm +-0.52 V at slow with 50 mV of margin: the tail keeps 53 mV at vcm - 0.52 V, every other stage at least 164 mV over vcm +-0.55 V, and the pair's gm stays within 1.96 to 2.25 mS.
     - ``benches/block/conditioner_ota_range.sp``; x extremes printed by ``fullscale_4m5`` and ``im3_edge``
   * - 39
     - Gain steps by switches in the replicas' sources degenerate each replica unit and not the
       diode, so the copy ratio moves with the class A/B current. At 30 Ohm a unit the mirror's
       IM3 reaches -62.6 dBc and the gain falls 0.07 dB, at 100 Ohm -52.3 dBc and 0.24 dB.
     - medium
     - Groups of equal units switched at their gates only, off gates on the source rail and the
       group's cascodes off. The diode and the replicas are built from one unit.
     - ``im3.im3_dbc`` and ``im3.mirror_im3_dbc`` in the 0 dB step, ``im3_step.im3_dbc`` in the
       -18 dB step, at tt, slow and fast.
   * - 40
     - The -18 dB step uses a single replica unit of the earlier size, with 2.8 times the
       mismatch of the whole replica, so ten samples would pass a 0.1 dB window with low
       probability.
     - high
     - Each step is taken against the same sample's code 0 (nominal 20 log10(r/2)), 15 units
       form the -18 dB group, and the unit is lengthened for a code 3 step sigma of 0.027 dB by
       calculation. Units placed on a common centroid.
     - ``gain_steps.step_18_db`` (row ``gain_step_18_mismatch``, ten samples at tt, each sample's
       error printed as ``step_18_error_db``).
   * - 41
     - In the wide mode C_X stays while C1 halves, so the stopband floor C_X/C1 doubles; at 0.3 pF
       the chain would reach 39.3 dB at 60 MHz, and the mirror and OTA loops do not scale with the
       mode.
     - medium
     - The 60 MHz row is taken on the whole chain, whose mirror and OTA loops are simulated. On
       the extracted core it gives 44.15 dB at tt, and 41.36 dB with 0.2 pF added at each X. The
       model testbench gives C_X = 0.225 pF (tt, extracted), and a floor in phase with the
       response that fits both runs costs 4.8 dB at 60 MHz, above the 3 dB at which the output
       stage's capacitive current is to be returned to a scaled dummy. The dummy is not built
       yet; the row holds at every corner without it.
     - ``ac.atten_60m_db`` (row atten_60m_wide) at tt, slow and fast; the record with 0.2 pF
       added at X (``--at x_added=2e-13``)
   * - 42
     - Quiescent power at fast exceeds 9 mW before anything is added, so a 9 mW row in every mode
       at every corner cannot hold.
     - medium
     - The wide-mode power row is held at typical, as the specification's power row is. The wide
       mode adds no quiescent current (8.708 mW at tt in both modes). Fast is printed.
     - ``power.quiescent_mw`` (rows power_q_wide at tt, power_q_wide_fast as a stretch row at fast)
   * - 43
     - IM3 -48.5 dBc at ss, 3.0 V, 125 C: the replica cascode line, fed from vdda through 160 kOhm, held the N replicas' drains 0.23 V under the output NMOS's.
     - high
     - Line fed from pb: -54.0 dBc.
     - row im3_low_hot
   * - 44
     - In a reduced testbench of the output stage (bias lines, output pair, N replica and turnaround, ideal class A/B currents), the replica line on pb raises rc from 1.34 to 1.50 V at ss, 3.0 V, 125 C. The turnaround diode's cascode xmtc then keeps 3 mV at 8.4 uA, the drains of xmt and xmu differ by 0.20 V (0.08 V before) and the turnaround copies 2.5 % high (1.0 % before, 1.5 % at tt), against 0.05 % at 423 uA. The same testbench gives the P path's HD3 of a full-scale 4.5 MHz tone as -54.6 dBc against -57.5 dBc before.
     - low
     - None built. A gate line for xmtc and xmuc about 0.25 V under rc mends it in the reduced testbench (-58.3 dBc). At the crossing's 1 mA peak such a line would sit under the old rc of 1.34 V, with which xmt was already 36 mV into triode (whole chain, schematic), so the turnaround needs a cascode bias of its own design. In the whole chain at the crossing xmtc falls to 9 mV at 60 uA and the turnaround's share of IM3 moves from -71.4 to -69.2 dBc against the output tone (schematic). At fast, where the band-edge rows hold, hd3_4m5 went from -57.21 to -55.65 dBc, hd3_9m_wide from -66.33 to -56.40 dBc and im3_edge from -52.58 to -51.45 dBc (CI runs of 5522ede and c14d79d). How much of those moves this case makes was not traced.
     - ``im3_edge.im3_dbc`` and ``fullscale_4m5.hd3_dbc`` at tt, slow and fast; ``im3.im3_dbc`` (row im3_low_hot)
