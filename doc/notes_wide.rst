Wide mode
=========

The pin ``wide`` selects a 10 MHz corner for 20 MHz channels. C_M, C1 and C2 are halved together,
which doubles omega0 and the real pole and keeps Q and the shape of the response (the reference
paper on the current-mode LTE transmitter, section II.B, equations 1 and 2). The resistors, the
mirror and the conditioner OTA are the same in both modes, and so is the quiescent current. The
trim code is chosen at 27 C and nominal supply for each mode and process corner, against 5 MHz or
10 MHz, and then held over supply and temperature.

Switched banks
--------------

Each of the three banks is a ``mode_bank``: two trim banks in parallel, each with its own four
binary steps on the trim bits. The first half stays in both modes. The bottom node h of the second
half reaches the bank's n terminal through an NMOS switch driven by wdb, which conducts in the
default mode. In the wide mode the switch is off and h is tied to the top plate p by a pair of
minimum devices (NMOS on wd, PMOS on wdb), so the half holds no charge and none of its plates
floats. Its own trim steps keep their ties to p.

.. list-table::
   :header-rows: 1

   * - bank
     - default
     - wide
     - switch
     - ron x C of the switched half
   * - C_M (mirror, n at vss)
     - 19.9 pF
     - 9.45 pF
     - 67.2 um
     - 0.22 ns
   * - C1 (conditioner, n at vss)
     - 28.4 pF
     - 14.2 pF
     - 89.6 um
     - 0.22 ns
   * - C2 (conditioner, n at the p node)
     - 7.1 pF
     - 3.55 pF
     - 22.4 um
     - 0.48 ns

The values are the banks' c, which the trim scales by 0.815 + 0.03135 code. The ron figures (1.4
kOhm um with the source at vss, 3.05 kOhm um at 1.5 V) come from a hand ngspice run of one 10 um
switch at tt. C_M keeps 0.5 pF less than half, because the DAC's 1 pF stays on node A in both modes.
The switches sit at the n end of each bank, so in the wide mode their parasitics land on v_in (C_M
on node A) and on the p node, never on X. C2's halves have a step of half a unit, drawn as a
12.13 um by 6.07 um strip of MIM.

In the layout each half is its own group of unit capacitors in the C1 and C2 arrays, with its own
bus and spine. The two strips sit in opposite corners of the C2 array. The second halves' trim
switches and the mode switches are placed in the bias row beside the existing trim switches, and
the PMOS ties in the fold row beside the existing ties. wd and wdb are ports of the conditioner.

Testbenches
-----------

The wide rows reuse the default mode's testbenches with ``at = {wide = 1}``. The fixture's
``.param wide`` drives the pin, and the command testbenches read SIGNOFF_WIDE.

.. list-table::
   :header-rows: 1

   * - testbench
     - in the wide mode
   * - every command testbench (``benches/chain.py``)
     - trim search aimed at 10 MHz, AC search up to 24 MHz
   * - ac
     - prints ``atten_60m_db`` as well
   * - noise
     - spot at 80 MHz instead of 30 MHz
   * - im3
     - tones at 3.8 and 4.2 MHz, each at half full scale
   * - fullscale_4m5
     - run with ftone = 9 MHz, time step 1 ns above 4.5 MHz
   * - power, wake
     - unchanged

Results
-------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, extracted core
     - slow, schematic
     - fast, schematic
   * - f3db_wide
     - 9.3 to 10.7 MHz
     - 9.900
     - 10.222
     - 9.644
   * - atten_60m_wide
     - at least 40 dB
     - 44.15
     - 44.91
     - 43.35
   * - noise_80m_wide
     - at most -150 dBc/Hz
     - -154.32
     - -156.69
     - -151.76
   * - im3_wide
     - at most -50 dBc
     - -54.71
     - -53.86
     - -59.41
   * - hd3_9m_wide
     - at most -50 dBc
     - -56.06
     - -50.44
     - -61.56
   * - fullscale_9m_wide
     - -2 to 2 %
     - -2.74 (miss)
     - -5.39 (miss)
     - -0.83
   * - power_q_wide
     - at most 9 mW at tt
     - 8.708
     -
     - 15.71 (stretch row)
   * - wake_wide
     - at most 3 us
     - 2.40
     - 2.40
     - 2.38

On the extracted core ac gives 9.895 MHz and 46.12 dB at 60 MHz at slow (code 0), and 9.621 MHz
and 43.38 dB at fast (code 10).

Figures are from ``signoff sim`` of each testbench at one corner with ``--samples 0``. The
schematic ac run at fast was made with the PMOS tie alone, before the NMOS tie was added; the tie
carries only leakage. The default mode at tt is unchanged within the trim step: on the extracted
core ac gives 5.012 MHz, 44.55 dB at 30 MHz and 12.007 dB (code 4), noise -153.78 dBc/Hz and power
8.708 mW, against 8.708 mW before the banks were split (schematic).

The stab testbench on the extracted core gives these worst figures of the conditioner loop. At tt
in the default mode the mirror loop moved by less than 0.1 deg and the cmfb loop by 0.2 deg, and
in the wide mode the mirror loop has 70.7 deg and 13.96 dB and the cmfb loop 80.3 deg and 21.3 dB.

.. list-table::
   :header-rows: 1

   * - conditioner loop
     - tt
     - slow
     - fast
   * - before the split, default mode
     - 55.4 deg, 10.35 dB
     - 56.9 deg, 10.27 dB
     -
   * - default mode
     - 52.2 deg, 10.13 dB
     - 53.6 deg, 10.08 dB
     - 53.4 deg, 12.26 dB
   * - wide mode
     - 53.1 deg, 10.32 dB
     - 54.6 deg, 10.24 dB
     -

Design notes
------------

Default corner 1.5 % low at a fixed code
   With the banks split, the default mode's corner at code 6 fell from 4.959 to 4.882 MHz (ac
   testbench, tt, schematic), and the search chose code 5. The banks' capacitance had not moved
   (0.02 % for C1, 0.13 % for C2 in a hand AC run of each bank at 5 MHz). The cause is C2's
   switch, which sits on the p node: its resistance is in series with half of C2, which reads as
   a larger R2 C2, and its junctions add about 80 fF to the p node. A 5.6 um switch gave 4.997 MHz
   at code 5 and the 22.4 um switch 5.051 MHz, so the switch was kept at 22.4 um and the trim
   absorbs the rest. Attenuation at 30 MHz moved with the chosen code (44.61 dB at code 5 against
   45.19 dB at code 6 before the split, tt, schematic).

Default corner 2 to 2.5 % lower at slow and fast on the extracted core
   The ac testbench on the extracted core chose the same codes as before the split at slow (0) and
   fast (11), and the corner fell from 5.066 to 4.941 MHz at slow and from 4.912 to 4.814 MHz at
   fast, with attenuation at 30 MHz up from 45.13 to 45.71 dB and from 44.20 to 44.48 dB. At slow
   the trim is at the end of its range, so the shift cannot be trimmed away there. The rows hold,
   but the margin of f3db at fast fell from 5.6 to 3.5 %. The shift has the sign and size of the
   one that C2's switch gave on the schematic at tt, so the likely cause is the same, with the
   second half's bottom net adding to it. A switch at the top plate, which would keep both off the
   p node in the default mode, is the change to try.

C2's step of half a unit
   Halving C2 leaves each half a step of half the 0.2226 pF unit. It is drawn as a strip of the
   unit, 12.13 um by 6.07 um, and the schematic gives the same size, so LVS compares equal devices.

Power-up of the wide mode on the extracted core
   The settling transient that starts every command testbench failed with "timestep too small" at
   0.325 us at every step limit down to 3 ns (tt, extracted conditioner, wide mode), while the
   schematic and the default mode passed. The node voltages at 0.324 us matched the schematic run's
   within 15 mV, so the failure is numerical. A 1 ns limit passes and is tried last, so the
   default mode's runs are unchanged.

Conditioner loop margin 3 deg lower on the extracted core
   With the banks split, the schematic loop stayed as it was (60.13 against 60.36 deg at tt), but
   on the extracted core the conditioner loop lost 3.2 deg at tt and 3.3 deg at slow in the
   default mode, and its gain margin at slow fell from 10.27 to 10.08 dB against the 10 dB row.
   The extraction puts up to 176 fF more wiring capacitance on the p node in the default mode
   (166 fF of it on the second half's bottom net, which joins the p node through C2's switch) and
   94 fF more on gn. An NMOS tie alone for the conditioner's halves, which kept that net out of
   the PMOS rows, gave 52.13 deg and 10.08 dB at tt, no better, and was not kept. The loss is not
   located yet, and the rows still hold.

Full-scale 9 MHz tone compressed
   The row fullscale_9m_wide misses at tt (-2.74 %, extracted core) and slow (-5.39 %, schematic),
   and meets at fast (-0.83 %). A tone at 0.1 of full scale read 0.74 % low at tt with the former 2
   ns step (schematic), part of it the integration's own error, so the compression is a large-signal
   effect, the band-edge mechanism of the default mode at 4.5 MHz (-1.44 % at tt) at twice the
   frequency against the same OTA loop. At slow each output device of the OTA falls to 6.9 uA at the
   crossing. With 30 % more OTA bias current (an ideal 3 uA into each ib, hand run, slow, schematic)
   the error was -2.89 % against -5.39 %, so the loop's current is the lever, but that current would
   take the macro far above the 9 mW row at typical, where 88 uA are left. The fix belongs to the
   conditioner OTA's class A/B control and compensation. HD3 of the same tone meets its row at every
   corner. Attempt in ``doc/attempts/wide_9m_ota_current.rst``.

Stopband floor in the wide mode
   C_X is 0.225 pF (model testbench, tt, extracted core). The ac testbench in the wide mode gives
   44.15 dB at 60 MHz, and 41.36 dB with 0.2 pF added at each X (tt, extracted). If the floor adds
   in phase with the response, as C_X/C1 does, the two runs put the cost of today's C_X at 4.8 dB,
   beyond the 3 dB allowed before the output stage's capacitive current is returned to a scaled
   dummy. The row is
   met with 3.35 dB to spare at the worst corner, and the dummy, which belongs in the conditioner
   OTA, is the fix for the floor.

Quiescent power at fast
   The power testbench at fast gives 15.71 mW (4.36 mA from vdda) in both modes and on the
   unchanged design before the split (schematic), not the 9.1 mW estimated in review case 31. The
   wide-mode row is held at typical, and the fast figure is printed by a stretch row.

Review cases
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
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
   * - 31
     - Quiescent power at fast exceeds 9 mW before anything is added, so a 9 mW row in every mode
       at every corner cannot hold.
     - medium
     - The wide-mode power row is held at typical, as the specification's power row is. The wide
       mode adds no quiescent current (8.708 mW at tt in both modes). Fast is printed.
     - ``power.quiescent_mw`` (rows power_q_wide at tt, power_q_wide_fast as a stretch row at fast)
