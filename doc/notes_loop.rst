Conditioner loop after the bank split
=====================================

The conditioner's OTA loop is set by the fold of the OTA and its gate compensation, and its
worst margins are at the full-scale peaks, where the loop's unity-gain frequency is near 210 MHz
(stab testbench, tt, extracted core). There the fold's mirror pole on nl and the folding nodes f1
and f2 cost the most phase, so their wiring is what the extracted loop is sensitive to. The
banks' own wiring is not.

Results
-------

Figures are the worst of the stab testbench's points on the extracted core in the default mode,
each from ``signoff sim signoff/txfilter.toml stab`` at one corner.

.. list-table::
   :header-rows: 1

   * - layout
     - tt
     - slow
   * - before the split (e0cb55c)
     - 55.4 deg, 10.35 dB (code 5)
     - 56.9 deg, 10.27 dB
   * - split, as merged (a985d0e)
     - 52.2 deg, 10.13 dB
     - 53.6 deg, 10.08 dB
   * - split, amplifier places restored
     - 55.4 deg, 10.46 dB (code 4)
     - 56.86 deg, 10.37 dB (code 0)

The a985d0e figures are those of ``notes_wide.rst``, and the e0cb55c figure at tt was run again
from a worktree of that commit. With the restored layout the mirror loop has 72.42 deg and 13.96
dB and the cmfb loop 77.47 deg and 14.1 dB at tt, and 77.37 deg, 14.61 dB and 76.57 deg,
13.07 dB at slow. In the wide mode the ac testbench at tt gives 9.863 MHz and 44.11 dB at 60 MHz
(code 4, extracted core). ``signoff run signoff/conditioner.toml`` passes DRC, LVS, PEX, the noise row
and the fault case on the restored layout.

Wiring of the sensitive nets
----------------------------

Total extracted capacitance of each net of side p, from Magic's extraction of each layout.

.. list-table::
   :header-rows: 1

   * - net
     - e0cb55c
     - a985d0e
     - restored
   * - nl (fold mirror)
     - 28.7 fF
     - 52.5 fF
     - 30.8 fF
   * - f1
     - 57.6 fF
     - 70.8 fF
     - 59.4 fF
   * - f2
     - 58.7 fF
     - 73.9 fF
     - 60.5 fF
   * - vcn
     - 43.9 fF
     - 61.5 fF
     - 45.7 fF
   * - vbn
     - 65.2 fF
     - 78.7 fF
     - 67.1 fF
   * - gn
     - 622.9 fF
     - 716.4 fF
     - 716.3 fF
   * - pp
     - 215.7 fF
     - 226.2 fF
     - 253.1 fF

Design notes
------------

Loop margin lost to the amplifier's own wiring
   The rows are drawn from their far end towards the axis and end at the axis, so the second
   halves' trim switches, mode switches and ties, which were added near the axis end of the bias
   and fold rows, pushed every amplifier device of those rows about 40 um outwards. The greedy
   spine assignment then moved nl from -44.0 to -85.6 um, f1 and f2 from about -64 to -81 um and
   the bias lines with them, and the new bank spines took the columns that xfb, rc, pb and vbp had
   used. nl, f1, f2 and the bias lines gained 10 to 24 fF of lanes each. The added devices now stand at the far
   ends of the two rows, the second halves' spines take fixed columns that no amplifier net uses
   (``C1_HALF_SPINES``, ``C2_HALF_SPINES``), and the trim bits keep theirs (``TRIM_SPINES``). Every
   amplifier spine is back in its e0cb55c column except en, which moved by one pitch.

Bank wiring is not the cause
   Three stab runs at tt on the a985d0e extraction, each with one group of capacitors edited in
   the extracted netlist, ruled out the banks. With every capacitor on the C2 halves' bottom
   nets removed (240 fF on each side), the loop gave 52.2 deg and 10.12 dB, unchanged. With gn's
   couplings to vi and the p node scaled back to their e0cb55c values, it gave 51.96 deg and 10.05
   dB, and with gn's couplings to every bank net removed as well, 51.52 deg and 9.92 dB. The wiring on gn
   loads the compensated gate and helps slightly, and the extra wiring on the p node costs
   nothing measurable, so neither was moved.

Default corner still low at slow
   On the restored layout the ac testbench at slow gives 4.9225 MHz and 45.62 dB at 30 MHz at
   code 0 (extracted core), against 4.941 MHz for a985d0e and 5.066 MHz for e0cb55c, so the
   corner did not come back. Moving C2's mode switch to the v_in side was not done. The corner shift comes from the switch on
   the p node, which the schematic shows as well, and the loop's margin did not need it. The banks'
   schematic is unchanged, so the corner figures of ``notes_wide.rst`` still hold. Swapping the
   terminals of C2's ``mode_bank`` would take the mode and trim switches off the p node, but it
   would tie the off trim steps' plates, and their spines, to the p node instead. A switch at
   the top plate of the second half alone needs that half on its own TopMetal1 net in the C2
   array and a topology that C_M and C1 do not share.
