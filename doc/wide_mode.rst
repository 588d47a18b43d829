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

The stab testbench on the extracted core gives these worst figures of the conditioner loop. The first drawing of the split banks moved the amplifier's devices and spines, and the loop lost 3 deg until they were put back (design notes). At tt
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
   * - default mode, first drawing of the split banks
     - 52.2 deg, 10.13 dB
     - 53.6 deg, 10.08 dB
     - 53.4 deg, 12.26 dB
   * - default mode, amplifier places restored
     - 55.4 deg, 10.46 dB
     - 56.86 deg, 10.37 dB
     -
   * - wide mode
     - 53.1 deg, 10.32 dB
     - 54.6 deg, 10.24 dB
     -
