Gain steps
==========

The in-band gain is set by the mirror's geometric factor, as in the reference transmitter ("A Low
Out-of-Band Noise LTE Transmitter with Current-Mode Approach", sections II.A and III). The mirror's
diode (the output stage of ``mirror_ota``) and its N and P replicas are built from one unit, and
the static pins gain0 and gain1 switch groups of replica units on and off at their gates. Every
step is therefore a ratio of equal devices, and the conditioner and its trim are the same in
every step.

.. list-table::
   :header-rows: 1

   * - gain1, gain0
     - replica groups on
     - replica units
     - mirror ratio
     - step
   * - 0, 0
     - 0, 1, 2, 3
     - 120
     - 2.034
     - 0 dB
   * - 0, 1
     - 1, 2, 3
     - 60
     - 1.017
     - -6.02 dB
   * - 1, 0
     - 2, 3
     - 30
     - 0.508
     - -12.04 dB
   * - 1, 1
     - 3
     - 15
     - 0.254
     - -18.06 dB

Group 0 has 60 units, group 1 has 30, and groups 2 and 3 have 15 each. The diode has 59 units,
so the ratio at code 0 is 2.034, which keeps the centring of the earlier 61 against 30 (2.033)
for the input current lost to the DAC's 200 kOhm and to the cmfb sense legs. Each group has its
own cascodes at the diode's cascode density, so the drains of every conducting unit sit at the
diode's drain voltage in every step.

Unit
----

Each unit carries 1.525 uA at the quiescent point, so the diode keeps its 90 uA and the replicas
their 183 uA at code 0. The step is taken against the same sample's code 0, so the diode's
mismatch cancels and only the replica units count. The step error of code 3 is the mean of 15
units against the mean of all 120, whose sigma is 0.24 times the sigma of one unit's
transconductance (the gm-weighted mean of its N and P halves, since the gp-gn capacitor moves
both gates together at 1 MHz).

.. list-table::
   :header-rows: 1

   * - unit (N, P)
     - N gm/ID
     - P gm/ID
     - unit gm sigma
     - code 3 step sigma
   * - 0.567/0.85 um, 1.133/0.70 um (half of the earlier finger)
     - 9.3
     - 7.6
     - 3.06 %
     - 0.064 dB
   * - 0.57/2.0 um, 1.14/1.05 um (as built)
     - 6.1
     - 6.3
     - 1.30 %
     - 0.027 dB

The table comes from DC sweeps of one unit at 1.525 uA and 0.5 V (tt, 27 C) with the kit's
mismatch coefficients for sg13_hv (7 and 4.5 mV um on the threshold, 0.5 and 0.4 % um on the
mobility). Longer units lower gm/ID as well as raising the area, so L is the cheaper lever than
W. The N unit is made longer than the P unit because its threshold coefficient is larger and
because gate capacitance at gp cost the mirror more HD3 than at gn
(``doc/attempts/mirror_edge_gate_load.rst``). The class A/B bias diodes xabn1 and xabp1 keep
one ninth of the output devices at the new lengths, so Iq stays near 90 uA.

Placement
---------

The mirror is not drawn. Each side's diode and replica units are to be placed in two rows, N
units in one and P units in the row above, sharing each row's gate line per group. The row is
divided into eighths and mirrored about its centre as 3 2 1 0 d 0 1 2 3 (group number, d for
the diode), with every group split in two equal halves, so each group and the diode share one
centroid and a linear gradient cancels in every step. Dummy units close both ends of each row.

Switches
--------

An off group has its N gates on vss, its P gates on vdda and its cascode gates on the same
rails, so nothing sits in series with a conducting unit's channel. The N lines (gn, vbnc) pass
through hv NMOS and the P lines (gp, vbpc) through hv PMOS driven by g0, g0b, g1 and g1b. Group 3
always conducts and is tied to gn, gp, vbnc and vbpc directly. Group 0's lines are fed from
group 1's lines, and group 2's lines return to their rails through a series pair.

Every switched group has a dummy MOS capacitor of its own N and P device size, which is switched
onto gn and gp when the group turns off and held on its rail while the group conducts. The mirror
OTA then drives close to the code 0 gate load in every step, and one pair of Miller capacitors
serves all four. The dummies' switches are in series with the dummies only. The cascode lines
have no dummies, because they are driven by the mirror's level shifters and not by the OTA.

Results
-------

Figures are from ``signoff sim`` runs of the ``gain_steps`` and ``im3_step`` testbenches with
the conditioner extracted, unless marked schematic.

The tables below were run with the earlier 0.22 pF Miller capacitors of the mirror OTA (see the
design notes below). The step is the gain at 1 MHz of code 0 less that of the code, the noise is the
output noise at 30 MHz relative to the step's own full-scale output (2 mA times the measured
ratio to code 0), and the power is the supply power at the quiescent point of the step's AC
run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - step of code 1 (dB)
     - 6.0243
     - 6.0230
     - 6.0244
   * - step of code 2 (dB)
     - 12.047
     - 12.046
     - 12.047
   * - step of code 3 (dB)
     - 18.069
     - 18.067
     - 18.069
   * - noise at 30 MHz, codes 0 to 3 (dBc/Hz)
     - -153.8, -147.8, -141.8, -135.8
     - -155.7, -149.7, -143.7, -137.6
     - -151.8, -145.8, -139.8, -133.8
   * - quiescent power, codes 0 to 3 (mW)
     - 8.68, 7.92, 7.54, 7.35
     - 5.56, 5.02, 4.75, 4.62
     - 15.40, 14.10, 13.46, 13.13
   * - IM3 at code 3, DAC at full scale (dBc)
     - -72.2
     - -65.3
     - -82.8
   * - the mirror's own IM3 at code 3 (dBc)
     - -74.7
     - -71.4
     - -82.5

The noise is the conditioner's, which does not scale with the mirror, so it rises by 6 dB a step
against the step's own full scale. The quiescent power falls by the replica current that each
step switches off, 0.76, 1.14 and 1.33 mW below code 0 at tt.

Ten mismatch samples at tt (``gain_steps``, extracted conditioner) give steps of 6.004 to 6.036,
12.025 to 12.058 and 18.037 to 18.095 dB, sigma 0.0097, 0.0102 and 0.0174 dB. The error of
every sample against 20 log10 of the nominal ratio is:

.. list-table::
   :header-rows: 1

   * - sample
     - code 0 gain (dB)
     - code 1 error (dB)
     - code 2 error (dB)
     - code 3 error (dB)
   * - nominal
     - 12.022
     - 0.0037
     - 0.0062
     - 0.0071
   * - 1
     - 11.958
     - -0.0009
     - 0.0109
     - 0.0330
   * - 2
     - 12.023
     - 0.0101
     - 0.0103
     - 0.0089
   * - 3
     - 12.060
     - 0.0013
     - 0.0029
     - 0.0001
   * - 4
     - 11.961
     - -0.0166
     - -0.0002
     - -0.0250
   * - 5
     - 12.093
     - 0.0036
     - 0.0051
     - -0.0071
   * - 6
     - 11.999
     - -0.0067
     - -0.0166
     - -0.0016
   * - 7
     - 11.978
     - 0.0148
     - 0.0169
     - 0.0119
   * - 8
     - 12.006
     - 0.0070
     - -0.0051
     - -0.0168
   * - 9
     - 11.886
     - 0.0036
     - 0.0140
     - 0.0098
   * - 10
     - 12.099
     - 0.0150
     - 0.0127
     - 0.0221

With the 0.1 pF Miller capacitors now drawn, the steps at tt are 6.0242, 12.047 and 18.069 dB,
and IM3 at code 3 at slow is -66.2 dBc (the mirror's own -73.8 dBc, replica margin 118 mV).
With the dummy gate loads added, the steps at tt are 6.017, 12.037 and 18.056 dB (errors of
-0.0036, -0.0045 and -0.0059 dB against the nominal ratio), and the quiescent power is 8.68 and
7.35 mW at codes 0 and 3. IM3 at code 3 at slow is -62.1 dBc (the mirror's own -66.5 dBc,
replica margin 118 mV), 4 dB worse than without them. The dummies' gate charge must be delivered
by the OTA's first stage, as the units' own is at code 0.

The mirror loop's worst margins over in-phase and antiphase excitation, the quiescent point and
both full-scale peaks are given below (``stab``, extracted conditioner unless marked schematic).
The crossing is that of the quiescent point. The block testbench rows are from
``benches/block/mirror_loop.sp`` at the corner's models, supply and temperature, with the loop
broken at b.

.. list-table::
   :header-rows: 1

   * - compensation
     - code
     - corner
     - phase margin (deg)
     - gain margin (dB)
     - crossing (MHz)
   * - 0.22 pF, no dummies (schematic)
     - 0, 1, 2, 3
     - tt
     - 70.1, 68.4, 69.0, 69.4
     - 18.8, 16.0, 14.0, 12.6
     - 52, 64, 75, 81
   * - 0.1 pF, no dummies
     - 0
     - slow, fast
     - 69.1, 58.8
     - 16.8, 18.9
     - not recorded
   * - 0.1 pF, no dummies
     - 2, 3
     - tt
     - 55.2, 52.7
     - 11.1, 9.85
     - 108, 121
   * - 0.1 pF with dummies
     - 0, 3
     - tt
     - 65.99, 63.6
     - 16.19, 16.78
     - 68, 62
   * - 0.1 pF with dummies (block testbench, schematic)
     - 3
     - slow, fast
     - 65.1, 63.9
     - 16.7, 19.0
     - 78, 44

Without the dummies, fewer replica units take gate capacitance off gn and gp, so the loop speeds
up as the gain falls, and code 3 missed the 10 dB that the stability rows ask. The conflict with
the model's mirror fit that this caused is recorded in ``doc/attempts/gain_step_mirror_loop.rst``.
