Behavioural model
=================

The Verilog-A module ``txfilter_va`` in ``model/txfilter.va`` describes the chain's small-signal
response, its noise and its enables with ``ddt`` and ``white_noise`` only. ``make model`` compiles it
with OpenVAF into ``build/txfilter.osdi``, and ``model/txfilter_model.spice`` wraps it as the
subcircuit ``txfilter_model``, which has the ports of ``txfilter`` and drops into the same fixture:

.. code-block:: spice

   xdut vdda vddl 0 inp inn outp outn bias_en amp_en out_en trim0 trim1 trim2 trim3 wide gain0 gain1 txfilter_model

signoff loads the compiled model through ``osdi`` in ``[spice]``. A deck outside signoff loads it
with ``pre_osdi build/txfilter.osdi`` in its control block.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Behaviour
   * - inp, inn
     - C_M(code) to vss and R_M to node B. Node B is held at v_b once the amplifiers are on and at
       vss before, as the dump switches hold it, so the input node sits near 2.0 V when on and 0.4 V
       in power-down with the DAC's 0.25 mA.
   * - outp, outn
     - Each sinks i_q plus or minus half the differential output current, times the output enable
       state. With the enables low nothing is drawn from the mixer.
   * - bias_en, amp_en, out_en
     - 1.2 V logic, high above vddl/2.
   * - trim0 to trim3
     - 1.2 V logic. The code scales C_M, C1 and C2 by 0.815 + 0.03135 code.
   * - wide
     - 1.2 V logic. High selects the wide mode's banks and wiring (the ``*_wide`` parameters), each
       scaled by the same trim factor.
   * - gain0, gain1
     - 1.2 V logic. Code 1 to 3 scales the mirror's gain by ``step_1`` to ``step_3``, measured
       against code 0 from the mirror block at 1 MHz; the mirror's dynamics stay those of code 0.
   * - vdda, vddl, vss
     - vddl sets the logic threshold. The model draws no supply current.

Equations
---------

The internal nodes carry the differential mode, the p side minus the n side, so the element
values are those of one side and every noise density is twice that of one side.

The real pole is drawn at the input pins, and the difference of the two R_M currents drives the
mirror's gain-two section

   H_m(s) = gain_m (1 + s tau_zm) / (1 + s / (w_m q_m) + (s / w_m)^2),   w_m = 2 pi f_m.

A single pole cannot stand for the mirror because its boosted diode's loop peaks near 30 MHz.

The mirror's current flows into v_in, which carries C1, R1 to node X, and C2 to the R2 C2 node p.
Node p carries R2 and C_p to ground. The conditioner's OTA holds X at its positive input through its
closed-loop response

   X = F(s) (V_p + e_n),   F(s) = gain_f (1 + s tau_zf) / (1 + s / (w_f q_f) + (s / w_f)^2).

The output stage absorbs R1's current and also supplies the capacitance at X, and the replicas copy
both, so the differential output current is gain_out (i_R1 - s C_X V_X). With an ideal follower and
C_p = C_X = 0 this is the biquad gain_out / (1 + s R1 (C1 + C2) + s^2 R1 R2 C1 C2). C_p adds the zero
(1 + s R2 C_p), and C_X a floor of C_X / C1 in phase with the ideal response, which costs about 1 dB
of attenuation at 30 MHz for every 0.1 pF.

Noise sources are the thermal noise of R1 and R2 at the simulation temperature, the OTA's input
voltage noise e_n at node p, and the replicas' output current noise, split equally between outp and
outn.

Each enable drives a first-order state: bias with tau_bias, the amplifiers with tau_amp once the bias
is up, and the output with tau_out once the amplifiers are up. The amplifier state scales the
mirror's current into v_in and releases node B, and the output state scales the output current, so
the filter's own settling follows the amplifiers' start.

Parameters
----------

The model testbench (bench ``model`` in ``signoff/txfilter.toml``, ``benches/model.py``) takes every
parameter from block simulations at the corner and at the trim code that the trim search picks
there. The defaults in ``model/txfilter.va`` and ``model/txfilter_model.spice`` are those of its tt run
at code 5, so a deck that gives no parameters gets the typical chain.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Parameters
     - Block simulation
     - tt default
   * - r_m, r1, r2
     - A lone rppd of each cell's size, at 1 MHz
     - 1598.6, 900.81, 5593.7 Ohm
   * - c_m_bank, c1_bank, c2_bank
     - A lone cap_bank of each cell's size at the code, at 1 MHz, divided by the code's scale
     - 19.919, 28.423, 7.1115 pF
   * - c1_wire, c2_wire
     - Capacitance of v_in and of the C2 branch in the extracted conditioner above the lone banks
     - 0.725, 0.107 pF
   * - gain_m, f_m, q_m, tau_zm
     - Mirror with R_M and C_M, bias cell and DAC model, AC from the DAC current to the output current
       into a DC source at vcm's level (v_in sits at vcm), with the common-mode sink set by a DC source where the output carries no DC current; less the passive pole, fitted up to 100 MHz
     - 2.0506, 165.3 MHz, 0.752, 0.716 ns
   * - c_p
     - Extracted conditioner, real part of v_in / V_p at 30 MHz
     - 0.278 pF
   * - c_x
     - Extracted conditioner, current into X through its XFB port less the output current over
       gain_out, and the capacitive part of R1's current at XFB, at 30 MHz
     - 0.167 pF
   * - gain_f, f_f, q_f, tau_zf
     - Extracted conditioner, V_X / V_p fitted from 1 to 100 MHz
     - 1.0555, 265.7 MHz, 0.375, 1.541 ns
   * - gain_out
     - Extracted conditioner, output current over the current through the X and XFB link at 1 MHz
     - 1.9925
   * - en2, irep2
     - Extracted conditioner, .noise at 30 MHz at X and at the output, less what R1, R2 and the OTA
       give through the model's own transfer functions
     - (4.78 nV)^2/Hz, (16.6 pA)^2/Hz
   * - i_q, v_b
     - The transistor chain's settled operating point
     - 0.3146 mA, 1.6232 V
   * - tau_bias, tau_amp, tau_out
     - Transient of the bias cell and the extracted conditioner with the enables stepped as the
       sequencer spaces them: bias current to 5%, common mode of X to 1%, output current to 1%
     - 75.9, 157.7, 11.4 ns

The conditioner's follower has a gain of 1.0555 below 10 MHz on the schematic and on the extraction
alike, so its closed loop is taken as measured rather than as a single pole at the loop's unity-gain
frequency. The blocks are driven by the bias cell, but the mirror's common-mode sink is set by a
voltage source where its output carries no DC current, and its output ends in a voltage source at
vcm.

Agreement
---------

The same testbench runs the transistor chain (extracted conditioner, the rest on its schematic) and
the model in the fixture at the same code, and prints ``atten_error_db``, the magnitude of their
difference in attenuation at 30 MHz, for the row ``model_atten`` (at most 1.5 dB). Figures of
``signoff sim signoff/txfilter.toml model --corner CORNER`` on commit feed792:

.. list-table::
   :header-rows: 1
   :widths: 10 8 22 20 22 18

   * - Corner
     - Code
     - Attenuation at 30 MHz, model / transistors (dB)
     - f3dB, model / transistors (MHz)
     - Noise at 30 MHz, model / transistors (dBc/Hz)
     - Wake-up, model (us)
   * - tt
     - 5
     - 45.96 / 45.37
     - 5.042 / 5.040
     - -154.45 / -154.39
     - 2.36
   * - slow
     - 0
     - 46.53 / 45.90
     - 5.138 / 5.173
     - -156.45 / -156.40
     - 2.38
   * - fast
     - 12
     - 45.89 / 45.37
     - 4.948 / 4.874
     - -152.55 / -152.50
     - 2.36

The wake-up is the model's, in the wake testbench's deck and measure. The wake testbench gave 2.36,
2.38 and 2.36 us on transistors in the CI run of the commit before the model. The model's in-band
gain is 12.17 dB against the transistors' 12.02 dB at tt, because the cmfb's sense legs at v_in are
not modelled and the mirror's fit leans on its peaking. The model's noise holds R1, R2, the OTA and
the replicas only, so below the corner, where R_M and the mirror add noise, it reads low.

The planted fault ``mirror_cm_decimal`` draws the mirror's C_M bank with c=1.99p. At tt the trim
search then picks code 13, the transistors' attenuation at 30 MHz falls from 45.37 to 35.55 dB (ac
testbench), so ``atten_30m`` fails, and the model follows from 45.96 to 36.07 dB with an error of
0.52 dB (model testbench). Each run had the patch applied to a copy. The mirror's loops stay within
their rows with the fault (64.7 deg and 13.6 dB at tt, stab testbench on a copy of commit 26b9536).

Records
-------

``make records`` runs the model testbench at every corner and then ``tools/model_records.py``, which
writes three generated files under ``doc/records``: ``model_trim_table.csv``, the model's gain, f3dB
and attenuation at every trim code and corner, ``model_response.csv``, the responses behind that
table at ten points a decade, and ``model_noise_spectrum.csv``, the model's output noise from 1 to
100 MHz at each corner's code. A code meets when its f3dB lies within 4.65 to 5.35 MHz and
its attenuation is at least 40 dB, and the noise record marks its value at 30 MHz against
-150 dBc/Hz. Rows that miss are kept and marked. The committed files, and the defaults, come from one run of
these steps on the commit that ends the mirror's block run in a DC source at vcm's level, with
the model testbench at tt, slow and fast. Before that commit the block run held the output at vcm
through a controlled source, and the mirror's fitted f_m, q_m and tau_zm were 0.06%, 0.12% and
0.33% apart; the attenuation error at tt stayed 0.585 dB.
