Band edge: gate capacitor between gp and gn
===========================================

The conditioner alone (``benches/block/conditioner_4m5.sp``, slow) showed the follower error at X
as a spike at each crossing of the output current, where the floating class A/B pair hands the
gates' charge from one line to the other. The gp-gn capacitor xcf takes that charge instead and
holds the two gates a fixed step apart at the signal frequency, so the stage no longer passes
through a state with both devices starved. The rail capacitors xcn and xcp stay as drawn, so the
loop's phase margin at the full-scale peaks is kept.

Block runs at slow, full scale at 4.5 MHz (HD3) and two tones at 4.0 and 4.4 MHz at half full
scale each (IM3), conditioner on its schematic:

.. list-table::
   :header-rows: 1

   * - xcf
     - rail capacitors
     - HD3
     - IM3 at 4.0 and 4.4 MHz
     - conditioner loop at tt, quiescent and positive peak
   * - 4.4 pF (before)
     - as drawn
     - -41.2 dBc
     - -49.9 dBc
     - 65.1 deg, 49.7 deg
   * - 10.1 pF
     - as drawn
     - -44.4 dBc
     -
     -
   * - 20.9 pF
     - as drawn
     - -48.8 dBc
     - -49.6 dBc
     - 65.9 deg, 51.7 deg
   * - 30.7 pF
     - as drawn
     - -51.7 dBc
     - -49.5 dBc
     -

The chain with xcf at 20.9 pF and the mirror's own gate capacitor at 10.1 pF (``signoff sim
signoff/txfilter.toml BENCH --corner CORNER --schematic``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - fullscale_4m5 HD3
     - -52.0 dBc
     - -58.9 dBc
     - -55.0 dBc
   * - fullscale_4m5 amplitude error
     - -1.29 %
     - -2.85 %
     - -0.36 %
   * - im3_edge
     - -50.1 dBc
     - -44.2 dBc (code 1), -49.0 dBc (code 0 forced)
     - -55.4 dBc
   * - in-band IM3 (im3)
     - -62.0 dBc
     - -60.6 dBc
     - -64.1 dBc

On the extracted core (layout redrawn with xcf as four pieces, ``signoff sim
signoff/txfilter.toml BENCH --corner CORNER``) the figures at slow moved: HD3 -48.6 dBc at 20.9 pF
and -50.9 dBc at 28.5 pF (four 69 um pieces), amplitude error -2.36 and -2.39 %, im3_edge -48.0
and -47.9 dBc, all at code 0; at tt the conditioner loop at the positive peak read 46.2 and
46.6 deg, against 51.7 deg on the schematic, because the gn line carries 0.32 pF more wiring under
xcf's bottom plate.

xcf was kept at 28.5 pF. HD3 of the full-scale tone meets -50 dBc at every corner, and the in-band
IM3 improved by 4 to 7 dB. The two tones at the band edge and the amplitude at slow still miss.
Above 20 pF HD3 improves further while the band-edge IM3 does not move, and the in-band products
at 3.6 and 4.8 MHz follow the follower's loop gain rather than the crossing. The band-edge IM3 at
slow depends on the trim code, because the product at 4.8 MHz lies close to the biquad's corner,
where an error voltage at X reaches the output with the resonance's gain.
