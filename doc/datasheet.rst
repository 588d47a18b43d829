txfilter
========

Current-mode transmit baseband filter, IHP SG13G2
-------------------------------------------------

txfilter filters the differential output current of a transmit DAC with a third-order Butterworth
low-pass at 5 MHz and delivers it to a current-driven power mixer with a current gain of four
(12.04 dB). The whole filter works in the current domain, so no wideband V-I converter adds its
noise after the filter. Its main figure is the output noise at a 30 MHz offset, at most
-150 dBc/Hz relative to a full-scale tone. The macro has a true power-down, in which it draws
only leakage from vdda while the DAC keeps running, and a 1.2 V sequencer wakes it within 3 us.

The analog blocks are hand-written SPICE on sg13_hv MOS at 3.3 V with rppd resistors and cap_cmim
capacitors. The conditioner with its two OTAs is drawn and simulated from its extraction, and the
other blocks are simulated from their schematics.

Block diagram
-------------

::

           vddl domain                 |  vdda domain (sg13_hv, 3.3 V)
   en  --> wake_seq --> level_shift -->+--> bias_en, amp_en, out_en
   trim[3:0] -------->  level_shift -->+--> trim bits (C_M, C1, C2 banks)
   wide, gain[1:0] -->  level_shift -->+--> bank halves, mirror replica groups
                                       |
   inp/inn --> [R_M, C_M] --> mirror (x2, class A/B) --> conditioner --> outp/outn
   (DAC current)  real pole     boosted diode           active-inductor   (mixer)
                                                         biquad, x2 output
                  dump switches    cm sinks <-- cmfb <-- R1 common-mode current
                  bias (beta multiplier, start-up, power-down) feeds every amplifier and vcm

The DAC current first meets the real pole R_M C_M at the input of a class A/B current mirror of
gain two, whose diode is boosted by a two-stage class A/B OTA. The mirror drives the conditioner,
where a high-pass R2 C2 network around a follower OTA, with C1 at the input, forms an active
inductor ("A Low Out-of-Band Noise LTE Transmitter with Current-Mode Approach", section II.B). The
R1 current is then the second-order low-pass of the input current with
omega0 = 1/sqrt(R1 C1 R2 C2), and Q does not depend on the signal level. The OTA's class A/B output
stage carries the R1 current, and its replicas deliver twice that current to each output: the NMOS
current of one side and, through an NMOS turnaround, the PMOS current of the other. The mixer
therefore sees only NMOS sinks, and the differential output does not depend on the class A/B law.
A 33.6 pF capacitor between the output stage's gates holds them a fixed step apart at the signal
frequency, so the class A/B hand-over at each zero crossing of a full-scale band-edge tone does not
disturb the follower.
A common-mode loop nulls the common mode of the R1 current through the mirror's current sinks.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 66

   * - pin
     - dir
     - domain
     - description
   * - inp, inn
     - in
     - vdda
     - DAC current, 0.25 mA common mode per side, 0.5 mA peak differential at full scale
   * - outp, outn
     - out
     - mixer
     - sink current, 2 mA peak differential at full scale; outp sinks more as inp rises
   * - en
     - in
     - vddl
     - wake request, asynchronous to clk; low is power-down
   * - clk
     - in
     - vddl
     - 26 MHz sequencer clock, needed only during a wake-up
   * - rst_n
     - in
     - vddl
     - asynchronous reset of the sequencer, active low
   * - trim[3:0]
     - in
     - vddl
     - static corner trim of C_M, C1 and C2
   * - wide
     - in
     - vddl
     - static corner mode: low for the 5 MHz corner (10 MHz channels), high for 10 MHz (20 MHz channels)
   * - gain[1:0]
     - in
     - vddl
     - static gain step: 0, -6, -12 or -18 dB for codes 0 to 3
   * - ready
     - out
     - vddl
     - high once the output has settled after a wake-up
   * - vdda, vddl, vss
     - supply
     -
     - analog supply, logic supply, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - parameter
     - min
     - typ
     - max
   * - analog supply vdda
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - logic supply vddl
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - full-scale output, peak differential
     -
     - 2 mA
     -
   * - output compliance (outp, outn)
     - 0.9 V
     -
     - 2.0 V
   * - clk frequency
     -
     - 26 MHz
     -

The characteristics below hold with the DAC modelled as an ideal current per side with 200 kOhm
and 1 pF, and the mixer as 25 Ohm and 2 pF per side to 1.2 V. Both are noiseless, so the noise
figures are the macro's own. Control inputs are driven by sg13g2_buf_1 cells on vddl.

Trim
----

The trim bits switch binary steps of the three capacitor banks together, so
C(code) = C (0.815 + 0.03135 code) for C_M, C1 and C2 alike, and the corner frequency scales as
1/C(code). The code is chosen once per part at 27 C and nominal supplies and then held over supply
and temperature. The testbenches choose it the same way, by the code whose -3 dB corner lies
nearest 5 MHz (10 MHz in the wide mode), and pick 4 at tt, 0 at slow and 11 at fast in the default mode. The table gives the model's -3 dB corner
at every code and corner from ``make records`` (doc/records, model). A code outside 4.65 to
5.35 MHz at its corner misses the f3db row.

.. include:: trim_table.rst

Modes
-----

Two static pins, level-shifted like the trim bits, select the reference transmitter's modes
("A Low Out-of-Band Noise LTE Transmitter with Current-Mode Approach", sections II.A, II.B and
III). wide halves C_M, C1 and C2 together, which doubles omega0 and the real pole and keeps Q, so
the corner moves from 5 MHz (10 MHz channels) to 10 MHz (20 MHz channels). The trim code is chosen
at 27 C for each mode and then held, as in the default mode. gain[1:0] switches groups of the
mirror's replica units at their gates, so the mirror's ratio falls from 2 to 1, 0.5 and 0.25 and
each step is a ratio of equal units. A group that turns off leaves a dummy gate load of its own
size on the mirror amplifier's gate lines, so the mirror loop sees the same load in every step.
The conditioner, its noise and its loops are the same in every step, so the output noise against
the step's own full scale rises by 6 dB a step. The quiescent power falls by the replica current
switched off.

.. include:: modes.rst

.. figure:: modes.png

   Response at tt in both corner modes and in the four gain steps of the default corner (ac and
   gain_steps testbenches, extracted core, CI run).

The design of each mode, its switches and its testbenches are described in doc/wide_mode.rst and
doc/gain_steps.rst.

Wake-up and power-down
----------------------

A rising en is synchronised to clk in two flops. The sequencer then raises bias_en, amp_en and
out_en in turn and finally ready, counting clk cycles. A falling en or a low rst_n clears every
enable at once through the registers' asynchronous reset, so power-down needs no clock.

.. list-table::
   :header-rows: 1
   :widths: 16 26 16 42

   * - output
     - rises at
     - time after en
     - what settles before the next step
   * - bias_en
     - third clk edge after en
     - 0.1 us
     - beta multiplier, vcm and bias lines
   * - amp_en
     - 14 cycles later
     - 0.62 us
     - OTAs and the common-mode loop, with the dump switches open
   * - out_en
     - 32 cycles later
     - 1.86 us
     - replica gates released, the filter settles to 1%
   * - ready
     - 22 cycles later
     - 2.7 us
     -

The times are those of the wake testbench at 26 MHz, with en rising between two clk edges. The
output settles to 1% about 2.4 us after en at every corner, so ready rises behind it.

In power-down every current path from vdda is open. Dump switches return the DAC's current to
vss, the vcm divider is disconnected, amplifier gates are pulled to their rails, the replica gates
are held at vss, and the level shifters draw no static current.

Electrical characteristics
--------------------------

Every row of the specification and of the project's own checks is listed with its limit and its
figure at the three corners: tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs passives) and fast
(ff, 3.6 V, 125 C, bcs passives). All figures come from one run, the CI run of 2026-12-24 on commit
2ef617f (``signoff run`` on signoff/txfilter.toml and signoff/conditioner.toml). The power-down
current is taken at 125 C at every process corner. The quiescent power is the power drawn from
vdda and vddl. It does not include the dc current that outp and outn sink from the mixer's supply
at the quiescent point. "Extracted core" means the whole chain with the
conditioner simulated from its extracted layout (capacitance only) and the other blocks from their
schematics. Rows with samples list the range of the mismatch samples at tt. The sequencer's
testbench and flow run once, with no corner, and the flow's slack is the worst of the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. The rows still open
are listed in signoff/pending with their causes: the band-edge rows at slow, where the wide mode's
C2 switch nears cut-off and adds to the follower's band-edge error, the 9 MHz rows of the wide mode,
and the model's wide-mode row, which its mirror fit stops. The row im3_low_hot takes the two-tone
test at 3.0 V and 125 C on each process corner with its passives. The model's own figures beside the
transistors' are in doc/model.rst.

.. include:: characteristics.rst

The output compliance is the range of outp and outn voltages over which the differential output
current stays within 1% of its value with the mixer returned to 1.2 V. The compliance testbench
sweeps both mixer returns together from 0.3 to 2.7 V with the DAC held at each full-scale peak, and
the table gives the narrower range of the two peaks. An end set by the sweep is a bound rather than
an edge. The range is a record of ``make records`` (doc/records/output_compliance.csv) on
transistors with the conditioner extracted, and no CI row checks it.

.. include:: compliance.rst

Typical curves
--------------

.. figure:: response.png

   Frequency response at tt, slow and fast (ac testbench, extracted core, CI run), each at its trim
   code, with the model's response at every code behind (``make records``).

.. figure:: noise.png

   Output noise from 1 to 100 MHz (model, ``make records``), with the transistor figures at 30 MHz
   (noise testbench, extracted core, CI run) as points. The model holds no noise of R_M and the
   mirror, so it reads low below the corner.

.. figure:: two_tone.png

   Output spectrum of the two-tone test at slow, tones at 1.9 and 2.1 MHz each at half full scale
   (im3 testbench, extracted core, CI run).

.. figure:: edge_distortion.png

   Third harmonic of a full-scale tone from 1 to 5 MHz at tt, slow and fast, each at its trim code
   (doc/records/edge_distortion.csv from the fullscale_4m5 testbench, transistor level with the
   conditioner extracted, ``make records``). The dashed line is the -50 dBc limit of the hd3_4m5
   row at 4.5 MHz. At slow the 2 MHz point reads -49.6 dBc, over that line, and 0.6 of full scale at
   4.5 MHz reads -50.5 dBc (level sweep of the same record). A run that failed is listed in the
   record and left out of the plot.

.. figure:: input_impedance.png

   Magnitude of the differential input impedance at inp and inn from 1 to 30 MHz at tt, slow and
   fast (doc/records/input_impedance.csv from the zin testbench, transistor level with the
   conditioner extracted, ``make records``). The DAC's own 200 kOhm and 1 pF are not included.

.. figure:: wake.png

   Wake-up at tt with a full-scale 2 MHz tone running before en at 0.5 us (wake testbench,
   extracted core, sequencer RTL in d_cosim, CI run).

Layout
------

.. figure:: conditioner_layout.png

   The conditioner, both halves with their OTAs, trim banks and replicas (``make layout``), 0.160 mm^2
   (``conditioner.area_um2``, CI run).
