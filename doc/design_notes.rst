Design notes
============

Each entry is a failure met while building the design, with its cause and the fix. Figures are
from the schematic, except where an entry names the extracted conditioner (every whole-chain
testbench has simulated the extracted core since the layout was merged, with the rest of the macro
on its schematic). Figures of a single block come from its testbench under ``benches/block``, and
figures of the whole chain from the signoff testbench named in the entry (``signoff sim`` while
designing, ``signoff run`` for the whole set).

Mirror
------

Gain slope 1.2% low
   The mirror and its OTA generated their cascode bias separately, which left 23 to 40 mV between
   the output-stage and replica drains. Both cascode lines now come from the one ib diode, and the
   drains match within 3 uV.

Gain 13% low at ss
   A second ib diode with L = 3 um fed a transfer of another length, so the copy drifted with
   process. It was removed.

Slope -1.93 at the ends at ff
   Stacked weak-inversion diodes for the cascode bias doubled the Vth temperature coefficient and
   took the N replica to 0.41 V. One diode of small W/L replaces the stack.

HD3 -49 dBc at 2 MHz
   The class A/B gm (gmn + gmp) moves from 1.08 to 1.6 mS over the swing, and the loop gain at
   6 MHz does not hide it. Wider N output devices and a series zero resistor gave about 2 dB.
   Full-scale HD3 is still -53 to -55 dBc on the mirror alone.

Loop at 42.6 MHz
   0.3 pF Miller capacitors were too large. 0.15 pF with 2 kOhm in series gives 59 MHz and at
   least 66 deg.

Replicas out of saturation at slow, mirror IM3 -51 dBc in the chain
   At slow the chain's im3 testbench gave -47.5 dBc, and the mirror's own output current -51.4
   dBc, with its N replica 42 mV into triode as v_in fell. The cascode lines came from diodes at
   the bias current, which moved 0.3 V between ss cold and ff hot while v_in swings about vcm. The
   lines now follow vcm: each is vcm shifted by the vgs difference of a follower and a diode at
   unequal density, and the OTA's output cascodes and the replicas share them. The block's IM3
   also rested on the first stage delivering the output stage's gate charge, so the input pair's
   gm doubled (70 uA tail), the output devices lost half their gate area, the Miller zero moved to
   4 kOhm and a 1.7 pF capacitor joins gp and gn. Block testbench (mirror_im3, ideal v_in
   stand-in): worst IM3 over tt, slow and fast from -58.1 to -66.6 dBc. Whole chain at slow (im3
   testbench, extracted conditioner): -54.4 dBc, the mirror's own -66.0 dBc, replica margin
   +151 mV. Quiescent power rose from 7.39 to 8.37 mW (power testbench, tt).

Gain 0.15 dB low at tt
   The DAC's 200 kOhm takes 0.8% of the input from the 1.6 kOhm pole resistor and the cmfb sense
   legs 0.9% of the R1 current, so the chain sat at 11.90 dB and a mismatch sample fell below
   11.79 dB in a whole sign-off run. The replicas now have 61 unit fingers against the output
   stage's 30 (2.033), which can be drawn. ac testbench at tt: 12.016 dB, the ten mismatch samples
   11.887 to 12.097 dB.

HD3 -54 dBc of a full-scale 4.5 MHz tone at slow
   The mirror's own output current carried -58.7, -54.3 and -66.1 dBc of HD3 at tt, slow and fast
   in the chain, and the mirror alone (``mirror_4m5`` block testbench) gave the same within 0.8 dB.
   HD3 falls by 36 to 39 dB for 20 dB less level, a weak nonlinearity. At 0.1 of full scale the
   mirror gives -90.8 dBc at slow, so the chain's -48.9 dBc there is not the mirror's. The third
   harmonic is the error at b, which C_M turns into input current. The P gate swings about twice as
   far as the N gate, and the floating class A/B pair carried the difference in gate charge with a
   gm that moves over the swing. The gp-gn capacitor grew from 1.7 to 10.1 pF, which takes that
   charge and leaves the loop margins and the current as they were. Records in
   ``doc/attempts/mirror_edge_*.rst``.

Conditioner
-----------

Output noise 6.7e-21 A^2/Hz
   Noise on the bias lines (mirror gains up to 30) moved Iq, and the replica passed it to the
   mixer. The tail, folding and floating-gate bias lines are filtered at 3 MHz (50 kOhm, 1 pF), and
   a capacitor between gp and gn was added. The two conditioner sides then give 9.2e-22 A^2/Hz.

Gain 4 to 6% off
   The small-signal N share of the output stage is set by gm_N/gm_FN against gm_P/gm_FP and came
   out at 0.517. The replica ratio is 3.87 instead of 4, because balancing the share with device
   widths made IM3 worse.

Phase margin 13 deg at full sink current
   The off side's gate capacitance swallowed half the signal through the floating device. Series
   600 Ohm zeros on the gate capacitors and the gp-gn capacitor restore 51 deg at tt.

IM3 -42 dBc at ff
   Floating and stack devices at L = 0.45 um made the class A/B law depend on drain voltage, and a
   replica cascode gate on vcm left the output NMOS near triode at peak current. The floating and
   stack devices are now 1 um long, and the replica cascode gate comes from a copy of the N stack.

In-band gain 11.72 dB at tt, below 11.79 dB
   Two causes. The N share of the output stage falls with frequency, which took the biquad's Q to
   about 0.93, so the biquad no longer lifted the real pole's droop at 1 MHz. The cmfb sense
   resistors and the DAC's 200 kOhm also take 1.7% of the signal. R2 went from 5.6 to 6.8 kOhm and
   the replica ratio from 3.87 to 3.94, which gives 11.93 dB at 1 MHz.

Conditioner loop at 42 deg and 7 dB at the full-scale peaks
   At a peak the on device's gm takes the loop from 110 to 245 MHz. The gate capacitors were
   doubled and the zero resistors halved, which gives 59 deg and 10.5 dB at tt. The quiescent loop
   moved from 110 to 78 MHz, and the 30 MHz attenuation rose from 44.3 to 45.7 dB.

Loop opened at the wrong place in the conditioner
   Its OTA is fed back twice, directly at the inverting input and through R1, C2 and the
   non-inverting input. Opened at the inverting input, the return ratio carried the other loop's
   right-half-plane poles and started at +90 deg. The output stage (x) and the R1 end with the
   inverting input (xfb) are now separate ports, tied in the top, so the loop is opened at the OTA
   output where both paths are seen.

Chain gain 11.61 dB in a mismatch sample
   The mirror's output devices (24u/0.6u and 48u/0.5u) and their replicas were sized for speed,
   and their Vth mismatch at gm/ID 10 moved the mirror ratio by 1 to 1.6% a side. Doubling W and L
   of the output stage, its class A/B stack and the replicas quarters the mismatch power. The
   remaining spread (11.79 to 12.18 dB over the ten samples at a ratio of 3.99) comes from the N
   share of the conditioner's output stage, which moves by up to 8% a side under mismatch and
   cancels between the sides only to first order. Its mean lies 0.1 dB under the nominal, so the
   replica ratio went to 4.02. Folding the other side's P current into each output would remove
   the share from the gain, and is left for the next revision.

IM3 of the N-only output at fast
   With the conditioner's own IM3 measured in the whole chain (tones injected at v_in, mirror
   carrying no signal, im3 testbench decks run by hand), the N-only output gave -61.0, -58.9 and
   -49.7 dBc at tt, slow and fast. Three N-only attempts were recorded. First, stiff gate lines for
   the floating class A/B devices and for the tail and folding sources (5 pF and 10 kOhm in place of
   1 pF and 50 kOhm) with vcm at half the supply, which gave the figures above. Second, the floating
   PMOS and its stack copy in their own wells (static IM3 -41 to -46 dBc at every corner, block
   DC sweep), and floating and stack devices at L = 2 um (-68.5 dBc at fast with a 10 uA bias, but
   -48.3 with the 16 uA that the bias delivers there, and -58.1 at tt). Third, the output PMOS and
   its stack copy 10% wider or narrower (block transient: -54.2 or -49.3 dBc at fast, -62.0 or -59.0
   at tt, -68.1 or -57.7 at slow). The law's balance moves with the bias current, which the
   constant-gm bias sets at 7.1 uA at slow, 10 uA at tt and 16 uA at fast, so no N-only balance held
   -53 dBc with margin. The output is now folded (below).

Folded output
   Each output sinks 2 x the NMOS current of one side and, through an NMOS turnaround, 2 x the PMOS
   current of the other side. The differential output is then 4 x the R1 current whatever the class
   A/B law, and the law's quiescent noise cancels between the sides. This departs from the
   specification's N-only wording: the output still sinks only and through NMOS devices, but half of
   it is a copy of the PMOS. It was taken after the three N-only attempts above and one review of
   the changed plan (design review, cases 25 to 29). The remaining conditioner IM3 is the R1
   current's own, the follower error, which falls with output-stage Iq, so the class A/B stacks now
   copy the output devices at 1/7 instead of 1/5.2 (Iq about 80 uA at tt).

Gain -18.6 dB with the first folded output
   The first netlist turned each side's PMOS copy into its own side's output, where it cancelled
   the NMOS copy. The turnaround of side p now feeds outp and that of side n feeds outn.

Conditioner amplifier late at wake-up
   The gate lines of the tail, the folding sources and the floating class A/B devices were
   filtered (first 1 pF and 50 kOhm, then 5 pF and 10 kOhm in the first N-only attempt), and only
   the 10 uA bias inputs charge them. At slow the floating lines reached their level only at
   out_en, so X and v_in sat near 0 V until then and the output jumped to 1.37 times full scale;
   with the 5 pF lines the amplifier came up 1.3 us after amp_en at tt (wake testbench, internal
   nodes saved by hand). The filters were there to keep Iq noise off the N-only output. The
   folded output cancels that noise between the sides, so they are gone: noise at 30 MHz is
   -152.22 dBc/Hz at fast with and without them, and IM3 moves by less than 0.2 dB (noise and im3
   testbenches). The wake-up at slow is now 2.14 us with a peak of 0.99 of full scale.

R2 back to 5.6 kOhm
   R2 had been raised to 6.8 kOhm to make up for the N share of the output stage falling with
   frequency. The folded output carries no share, so R2 is (1 + c)^2 / c x R1 again.

HD3 -35 dBc at 4.5 MHz from a follower error at each crossing
   The conditioner alone at slow (``benches/block/conditioner_4m5.sp``, ideal differential drive
   that swings X as in the chain) reproduced the chain's -35.3 dBc at full scale and -49.6 dBc at
   0.1 of full scale, while the mirror alone gave -54.3 and -90.8 dBc, so both figures belong to
   the follower. The R1 current already carried the third harmonic, and the error between X and
   the R2 C2 node was a spike at each X extreme, where the output current crosses zero. There the
   floating class A/B pair handed the gates' charge from one line to the other within about 30 ns,
   each floating device going from 50 to 70 uA to nothing, both gate lines moving by 0.35 V, at
   the instant of highest slope and lowest output gm. A floating pair four times wider held the off
   device at a third of Iq and did not move HD3, so the minimum current was not the cause. The
   gp-gn capacitor xcf now takes that charge (33.6 pF in place of 4.4 pF, drawn as four pieces at
   the MIM area limit) and holds the gates a fixed step apart at the signal frequency, and the
   output devices, their replicas and the stack copies are half as long, which halves the gate
   load for the same gm. On the extracted core at slow HD3 read -48.6 dBc with 20.9 pF and
   -50.9 dBc with 28.5 pF (``signoff sim signoff/txfilter.toml fullscale_4m5 --corner slow``).
   In class A the remaining error follows the loop gain at 4.5 MHz (about 25), with the stage's
   moderate-inversion law. Records in ``doc/attempts/edge_*.rst``.

Output cascode and tail at the X valley
   At the valley of X (1.005 V at slow) the output cascode xmnc kept 14 mV of saturation margin,
   because its gate line vbn held sn at 0.9 V for the replica, and the tail of the input pair, which
   follows X, fell to 0.24 V. xmnc now has its own gate line (xmb9, xdc2, xrc), one vgs over an
   rppd drop that tracks the bias current, so sn sits near 0.5 V, and the replica cascode gates are
   copies of it. The tail runs at a third of its density (360 um, with its bias mirror at 12 um),
   the folding nodes sit 0.1 V lower and the sink drains 80 mV higher. The DC follower sweep at
   slow (``benches/block/conditioner_ota_range.sp``) keeps every stage at least 164 mV in
   saturation over vcm +-0.55 V except the tail, which keeps 53 mV at vcm - 0.52 V and 29 mV at
   vcm - 0.55 V.

Conditioner loop at 46.6 deg at the full-scale peaks
   The input pair had first been widened from 120 to 180 um for the tail's headroom. On the
   extracted core the conditioner loop then read 46.6 deg and 10.4 dB at the positive peak at tt,
   against 63.5 deg before the band-edge work. The wider pair put about 0.1 pF more gate
   capacitance on X and more drain capacitance on the folding nodes, which made the loop's second
   pole, and the layout added 0.32 pF of wiring on gn under xcf's bottom plate. The pair is back at
   120 um, which gives 60.6 deg on the schematic against 51.8 deg, and the tail's headroom comes
   from its lower density instead (above).

IM3 -48.5 dBc at ss, 3.0 V and 125 C
   The crossing of the low supply and the hot end on ss with wcs passives gave -48.5 dBc (im3
   testbench, extracted core, trim code 0), against -51.1 dBc at tt and -53.9 dBc at ff at the same
   supply and temperature. On ss at 125 C the schematic gave -48.8 dBc at 3.0 V and -53.6 dBc at
   3.3 V. The row im3_low_hot now runs the crossing on every process corner. With the conditioner
   alone moved to 3.3 V (a hand run of the testbench's deck on the schematic) IM3 fell from -48.8 to
   -51.6 dBc, while the mirror, bias, cmfb or level shifters moved alone changed it by 1 dB or less.
   Saving every device's current in that deck showed where. The R1 current carried -53.7 dBc of
   intermodulation against the output tone, and the N replicas' error against twice the output NMOS
   another -57.1 dBc, adding nearly in phase. The replica's drain sat at 0.40 to 0.60 V over the
   swing and the output NMOS's at 0.63 to 0.87 V. The replica cascode gate line took its current
   through a 160 kOhm rppd from vdda, so it fell with the supply and the wcs resistors, while the
   amplifier's own line follows the bias current, which rises at 125 C. The copy is now fed by a
   PMOS equal to xmb9 on the amplifier's pb, so both lines carry the same current. In the same deck
   the replica follows the output NMOS within 20 mV, its error falls to -75.8 dBc and IM3 reads
   -54.4 dBc. On the extracted core (``signoff sim signoff/txfilter.toml im3``, each corner, and the
   same in the CI run of 2026-12-22 on commit c14d79d) the crossing reads -54.0 dBc at slow,
   -56.8 dBc at tt and -59.1 dBc at fast. The plain rows moved by about 1 dB the other way (-58.6,
   -56.2 and -60.2 dBc at tt, slow and fast), because the old replica error had partly cancelled the
   R1 current's own products at those corners. Part of the remaining supply dependence lies in the
   mirror, whose N replica enters triode by 77 mV at v_in's valley of 0.88 V at the crossing
   (extracted core), and whose own IM3 on the schematic is -58.1 dBc there against -63.7 dBc at
   3.3 V. The wake testbench's peak share, open at fast with 1.0001, reads 0.9996 at fast, 0.9992 at
   tt and 0.9983 at slow after the change (extracted core, ``signoff sim`` and the same CI run). The
   copy line now takes 0.2 to 0.3 us after out_en to bring the replica ratio within 1 % (the
   review's reduced testbench of the output stage), which may soften the turn-on, but that was not
   traced.

Bias, cmfb and level shifter
----------------------------

vcm at 1.71 V
   The PMOS diode of the vcm ladder had its bulk at vdda. The diode and the follower PMOS now sit
   in their own wells.

vcm 0.15 V under half the supply
   The vcm ladder's NMOS diode drops 0.3 V more than its PMOS diode, so vcm sat at 1.37 V at slow
   and the mirror's N replicas left saturation as v_in fell. The ladder's lower resistor is now
   longer than the upper one by 23 kOhm, which puts vcm within 50 mV of half the supply at tt, ss,
   ff, sf and fs (bias block operating point).

cms slewed at 1.1 V/us at wake-up
   A slew boost pulls cms up until it is about 0.3 V below its target. Closer than that the boost
   left up to 7 mV of null offset at ff.

cmfb gain margin 6.6 dB
   The filter's own poles lie in the common-mode path too, and turn its phase past -180 deg near
   4 MHz. The integrating capacitor went from 9 to 18 pF, so the loop crosses at 0.5 MHz with
   11.6 dB of gain margin at tt and 10.4 dB at slow (stab testbench).

Level shifter drew 150 nA at ff, 125 C
   The vddl-off detector stack had five 1u/10u devices. Six 0.5u/20u devices draw about 9 nA.

Whole chain
-----------

DAC without its DC current in transients
   The DAC sources carried their 0.25 mA only as a DC value, which ngspice uses for the operating
   point and not in a transient. The sine offset now carries it.

Power-down operating point does not converge
   In power-down, v_in and X floated and the amplifiers leave stacks of off devices whose
   midpoints are set by leakage alone. An NMOS now clamps X to vss in power-down (v_in follows
   through R1). The remaining leakage nodes still defeat the operating point, so the testbenches
   that start in power-down ramp the supplies from zero with uic instead.

Operating point needs gmin stepping
   The on-state operating point of the whole macro takes about 1,700 iterations (10 s at tt). A
   search over all 16 trim codes therefore cost four minutes a testbench. The corner scales as
   1/C, so the search sweeps code 6, predicts the code, and sweeps it and its neighbour across
   5 MHz.

DAC stimulus left on in the loop-gain runs
   The DAC sources carry an AC magnitude for the trim search, and it swamped the injected signal in
   the first stability runs. The stability testbench zeroes them before it injects.

Wake-up 3.1 us at slow
   The sequencer gave the bias 21 cycles (0.8 us), while the startup testbench shows it at 95% in
   0.41 us at slow. The bias step is now 14 cycles (0.54 us), which moves every later step
   0.27 us earlier, and the wake testbench gives 2.98 us at slow.

Operating point of a mismatch sample failed
   Mismatch samples found no operating point in the trim search once a trim bit turned off and
   left its capacitor plate on an off switch. Every run now sets ngspice's rshunt to 1e10, a
   10 GOhm shunt from every node to ground (1e12 was not enough for two of ten samples). It draws
   up to 0.36 nA a node from vdda, which the power-down figure carries, so that figure errs high.

KLU
   KLU runs the whole-chain transients about 1.5 times faster, but its operating points failed at
   slow where the default solver's converge, and switching solvers inside one run crashed
   ngspice. KLU is set only in runs that start with uic (full scale, wake-up, power-down).

Operating points by transient fallback
   With the conditioner extracted, one operating point of the whole macro took 20 to 75 s, and
   the gain_typ mismatch samples of the ac testbench found none at all in 3 of 10 runs: gmin
   stepping, source stepping and ngspice's transient fallback all failed, with the fallback's
   time step collapsing at inp. A stability run at tt did not end within 30 minutes. Decks run by
   hand (outside signoff, extracted netlist at tt and tt sample 4) showed what moves it. The
   circuit itself powers up: a transient of sample 4 from zero supplies settles in about 3 us to
   the state that the other samples' operating points give. Newton from a cold start fails in
   every block alone (mirror OTA, conditioner and mirror pair at tt), and which runs then reach
   the transient fallback turned on details that do not change the circuit: an ``alter vdda
   dc=3.3`` to the value it already had, or the trim level shifters' latches flipped by the trim
   search (ideal level shifters in their place converged). Floating bottom plates of the trim
   banks were ruled out (a 10 MOhm shunt on every node changed nothing). So the fault is the
   solver's cold start on a circuit with many high-gain loops, not a second state of the circuit.
   Every analysis of the ac, noise and stability testbenches, and every trial of the trim search,
   now starts from a transient of its own deck whose final node voltages become node sets
   (``benches/chain.py``, ``settled``): a power-up for the first trial of the trim search, with the
   supplies ramping from zero, every capacitor empty and the DAC coming in once they are up
   (``dac_start``), and for later trials and for the run's own corner 2 us from the first trial's
   state. Newton then converges directly, in 3 to 7 s an analysis, the ten gain_typ samples at tt
   and the five im3 samples at tt and at slow all find their points, and a stability run takes
   about 8 minutes at slow. The trim search moved into Python with the same rule as
   ``benches/trim.inc``, which the plain decks (power, pd, startup) still use. The noise and
   stability testbenches print their key nodes (vcm, v_in, X, cms, the mirror's gates and b nodes,
   the bias lines), and a second run from the same node sets lets the circuit go for 2 us and
   reports the largest move (rows noise_op and stab_op, at most 5 mV); the moves are under 1 uV.

Trim steps' bottom plates left to leakage
   An off step of a trim bank left its capacitor's bottom plate on an off switch, so the plate's
   voltage came from whatever had charged it last. Comparing the last points of a settled run and
   a wake-up run at tt (wake testbench decks, extracted conditioner, all nodes saved) showed the
   plates of the off steps near 0 V in the first (its operating point) and at 1.4 to 2.1 V in the
   second (charged through the capacitor at power-up), with the output's amplitude 0.055% apart
   between the two after 6.5 us. Each step now has a minimum PMOS from its bottom plate to the
   bank's top plate, gated by the step's own bit, so an off step holds no charge (cells/cap_bank.spice,
   drawn in the conditioner's PMOS row). Hand runs of the same decks at tt with the conditioner on
   its schematic: the two runs' final amplitudes 0.068% apart before and 0.018% after, the error
   at ready 0.073% before and 0.025% after. The ties lower the corner by about 0.4% at every code
   (the off plates' parasitics now sit on the top plate), and the trim search for slow now picks
   code 0 (5.106 MHz, 4.881 MHz at code 1) where it picked code 1 (5.115 and 4.901 MHz before);
   trim trials of the fullscale_4m5 testbench, extracted conditioner.

Turn-on peak over the settled peak
   With the previous mirror's revision the wake testbench gave turn-on peaks of 1.0022, 1.0009 and
   1.0011 of the settled record's peak at tt, slow and fast (CI run, extracted conditioner). Three
   attempts are recorded:

   1. Output enabled 0.3 us later (AMP_CYCLES 24 and OUT_CYCLES 30 in place of 16 and 38, ready
      unchanged): 1.0007 at slow, wake-up 2.04 us; not kept at the time.
   2. The trim steps' bottom plates tied (entry above) and the P replicas' cascodes held off until
      out_en (xqo pulls qc to vdda), so the P replicas no longer charge a turnaround diode's gate
      to 3.1 V against its clamp before the output turns on (tq_p, tt, schematic hand run):
      1.0010, 1.0014 and 1.0011
      (wake testbench, extracted conditioner). The end states of the two runs now agree, and the
      excess sits in the first peak after out_en.
   3. The wake record compared with the settled record point by point (hand runs at tt, schematic,
      both with the tone from t = 0): averaged over the tone period around out_en, vcm was still
      30 mV above its final value, the common mode of v_in 229 mV below and cms 177 mV below, and
      over the next period 7.5, 48 and 30 mV, a time constant near 0.3 us, which is the
      common-mode loop's 0.5 MHz unity-gain frequency. Meanwhile the output differs from the
      settled record by up to 15 uA at the class A/B crossings. The
      sequencer now gives the amplifiers 32 cycles before out_en (1.86 us after en) and the output
      22 before ready, which stays 2.7 us after en. Hand run at tt: every interpolated crest after
      out_en at or under the settled crest, wake-up 2.38 us.

   The peak of each record is now read through a parabola at its largest sample
   (``measure.settling.peak_share``): at 5 ns steps a sampled 2 MHz crest reads up to 0.05% low by
   its phase, and the settled record's crests read 0.013% low against the wake record's 0.002% at
   tt, which alone gave 1.0001. With all three changes the wake testbench gives 0.99995, 0.99990 and
   1.000002 at tt, slow and fast (records of ``signoff sim ... wake --corner tt,slow,fast``, extracted
   conditioner, read with the interpolated peak); the output approaches its settled crest from
   below and ends within 2 ppm of it at fast, printed as 1.0000 against the limit of 1.0. The
   wake-up is 2.36 to 2.38 us.

Operating point of the 4.5 MHz deck
   The full-scale 4.5 MHz testbench started its AC and transient analyses from a plain operating
   point. With the trim plate ties it found none at slow (gmin stepping, source stepping and the
   transient fallback all failed). It now takes node sets from the trim search's settled
   transient, as the ac testbench does, and so does the settled reference run of the wake
   testbench. In the work tree's sign-off run with the ties, tt's mismatch sample 5 found no
   power-up transient in the ac and im3 testbenches: the time step collapsed at inp 0.36 us into
   the ramp at 50, 20 and 7 ns step limits. Hand runs of that deck passed with a 3 ns limit, and
   with the ties left out of the mirror's bank only; the settling runs now try 3 ns as well, and
   the sample gives 11.97 dB.

Gain spread of the mismatch samples
   To find which device pair sets gain_typ's spread, the ten mismatch samples of the ac
   testbench at tt (``signoff sim ... ac --corner tt --samples 10 --schematic``, 11.87 to
   12.13 dB, standard deviation 0.078 dB) were each run once more by hand for the small-signal gm
   of every replica and the device it copies. A gain error of a quarter of each copy's ratio
   error (each side's N or P half carries about half of its side's current, and the output is the
   difference of the sides) predicts the samples' gains with a correlation of 0.99 and a residual
   of 0.013 dB. The shares of the spread, in dB of standard deviation: the mirror's N replica
   against its output NMOS (xrn, xon; 1.1% ratio spread a side) 0.045, the mirror's P pair 0.027,
   the turnarounds (xmu, xmt) 0.029, the conditioner's N replica 0.024 and its P replica 0.017. The
   samples sit 0.08 dB above the low limit and 0.16 dB under the high one on the schematic, and
   with the extracted conditioner and the trim plate ties (``signoff run`` in the work tree, and
   sample 5 from ``signoff sim``) 11.92 to 12.14 dB, 0.13 and 0.15 dB inside, so the 0.05 dB design
   target holds at both ends and no pair was resized; a wider margin would start with xrn and xon.

HD3 -37 dBc of a full-scale 4.5 MHz tone at slow
   The 4.5 MHz rows at slow read -4.4% and -37.4 dBc with this revision's mirror (fullscale_4m5
   testbench, extracted conditioner), against -6.9% and -41.3 dBc with the previous one. The same
   deck run by hand with the mirror's replica currents saved gives -54.4 dBc of HD3 in the mirror's
   output current, while the differential X node already carries -39.1 dBc.

   Hand runs of the same deck at slow (conditioner on its schematic, code 1, before the trim plate
   ties below) with the conditioner OTA's currents saved place the error in the follower: the
   R2 C2 node that X should follow carries -54.4 dBc, X -39.4 dBc, and the difference between
   them, 17 mV at the fundamental, carries a third harmonic 10.5 dB below its fundamental. The
   error is a sawtooth whose steps fall where the output stage passes from N to P and the
   floating class A/B devices turn off in turn; the gate lines step by 0.35 V in about 80 ns there.
   The chain's output HD3 in each variant, against -37.9 dBc as drawn:

   * quiescent current of the output stage (class A/B stack devices narrowed): 1.3 times
     -39.7 dBc, 1.5 times -41.1, twice -44.1, twice with the gate capacitors halved -44.1;
   * the OTA's first stage and compensation at the same quiescent current: input pair current
     twice (folding sources grown with it) -42.7, 1.4 times -37.2; gate capacitors half -38.7,
     a quarter -40.0; the gp-gn capacitor removed -35.2 (with the gate capacitors grown to
     keep the total, -32.7); folding branches twice with the floating devices grown to keep the
     quiescent current -35.1; output devices and replicas twice as wide at the same current
     -37.1.

   So the HD3 falls about 6 dB for each doubling of the output stage's quiescent current and 5 dB
   for each doubling of the input pair's, and the compensation changes it by 2 dB at most.
   -50 dBc needs about 12 dB, for example both currents doubled: 480 uA more in the output
   stages and P replicas and 570 uA more in the input pairs and folding sources, 3.4 mW at tt
   against the 0.6 mW left under the 9 mW row. With the trim plate ties the slow corner's code
   moved from 1 to 0 and the rows read -3.9% and -35.1 dBc (fullscale_4m5 testbench, extracted
   conditioner). The rows were then kept in signoff/pending as out of reach within the power row.
   A later read showed the level-independent HD3 to be the crossover itself, not a lack of
   current, and the gate capacitor of "HD3 -35 dBc at 4.5 MHz from a follower error at each
   crossing" (Conditioner) mended HD3 within the power row; the rows now run at every corner.

Band-edge IM3 and amplitude at slow
   With HD3 of the full-scale 4.5 MHz tone mended, two tones at 4.0 and 4.4 MHz at half full scale
   each still give -47.3 dBc at slow and -48.6 dBc at tt, and the full-scale tone comes out 2.6 %
   under its AC response at slow (``signoff run`` on commit d731cb0, extracted conditioner). The
   worse product is the one at 4.8 MHz. An error voltage e at X reaches the R1 current as
   -(e / R1)(1 - T), where T is the biquad's low-pass, so near the corner the error is passed
   with |1 - T| of about 1.4, and the figures move by 5 dB from code 0 to code 2 at slow. The
   error follows the follower's loop gain at the band edge, 26 dB at the quiescent point and
   33 dB at a full-scale peak at tt (stab testbench), which the loop's margin at the full-scale
   peaks bounds. The rows stay open with the four attempts in ``doc/attempts/edge_*.rst``.

Stability testbench's operating point from its node sets
   After the input pair went back to 120 um, the stability deck's operating point no longer
   converged at tt and slow from the node sets of its own power-up: Newton's method diverged,
   and gmin stepping, source stepping and the transient fallback failed after several minutes.
   A cold start of the same deck converges by dynamic gmin stepping to within 1 uV of the node
   sets. The deck now starts cold and takes the node sets only when that fails or falls back to
   a transient point, and the drift check still compares each point with a settled transient.

Sequencer steps at half length
   The adc_bridge that fed the sequencer's inputs in the d_cosim testbenches had two thresholds, and
   a clock edge crossing the band between them counted twice (0 to x, then x to 1). Every step ran
   at half its length, so out_en came 0.63 us after en instead of 1.24 us, and every wake-up,
   full-scale and power-down figure before this entry was taken with that fast sequence. The
   bridge now switches at one threshold and matches a plain Icarus run of the sequencer.

Sequencer in d_cosim runs once
   Icarus's engine cannot be restarted inside one ngspice process, so a deck with the sequencer
   can hold one analysis only. The full-scale and wake testbenches are Python commands that run the
   trim search, the settled reference and the wake-up in separate ngspice processes.

Crossed corners
   Run once outside CI on 2026-12-21 on commit f055fc9, with the extracted conditioner, by
   ``signoff sim`` on a scratch copy of ``signoff/txfilter.toml`` that adds six corners: sf and fs (3.3 V,
   27 C, typical passives), ss with bcs passives (3.0 V, -40 C), ff with wcs passives (3.6 V,
   125 C), ff at 3.0 V and 125 C with bcs passives (ff low) and ss at 3.6 V and -40 C with wcs
   passives (ss high). The testbenches were ac, stab, im3 (the plain deck with its in-run trim
   search), startup and pd, without mismatch samples.

   .. list-table::
      :header-rows: 1

      * - corner
        - gain, f3db, 30 MHz attenuation
        - IM3 (mirror's own), replica margin
        - loop margins: mirror, conditioner, cmfb
        - start-up, power-down at 125 C
      * - sf
        - 12.01 dB, 5.07 MHz, 45.3 dB
        - -56.9 (-70.5) dBc, 293 mV
        - 72.8/13.7, 60.4/12.0, 77.3/13.4
        - 0.38 us, 0.75 uA
      * - fs
        - 12.02 dB, 5.07 MHz, 45.3 dB
        - -56.2 (-68.8) dBc, 205 mV
        - 72.5/13.7, 59.6/11.9, 77.5/13.6
        - 0.39 us, 0.72 uA
      * - ss, bcs
        - 12.01 dB, 5.13 MHz, 45.1 dB
        - -58.0 (-69.8) dBc, 140 mV
        - 72.7/14.1, 60.5/12.4, 75.6/10.8 (mode read)
        - 0.39 us, 0.63 uA
      * - ff, wcs
        - 12.01 dB, 4.96 MHz, 45.9 dB
        - -51.6 (-61.1) dBc, 186 mV
        - 72.5/14.3, 63.5/12.9, 79.4/15.9
        - 0.38 us, 0.90 uA
      * - ff low
        - 11.98 dB, 4.89 MHz, 45.2 dB
        - -54.0 (-66.8) dBc, 133 mV
        - 66.0/14.6, 60.7/12.8, 78.9/13.8 (mode read)
        - 0.41 us, 0.74 uA
      * - ss high
        - 12.04 dB, 4.94 MHz, 46.6 dB
        - -55.2 (-70.9) dBc, 343 mV
        - 79.6/13.5, 61.6/11.8, 76.2/13.2
        - 0.36 us, 0.76 uA

   Margins are in degrees and dB, the worst over the quiescent point and both full-scale peaks;
   every operating point moved by less than 1 uV in its 2 us check. Every row of the specification
   held at every crossed corner on that commit. These six crossings have not been run since the
   band-edge work, the modes and the gain steps. What failed: first, the fs runs of ac and stab
   stopped when a power-up transient's time step collapsed at inp; the same power-up over 4 us in
   place of 6 us passed (by hand), so the settling runs now try three step limits, and later trim
   trials start from the first trial's state, with a power-up only where that stalls. Second, at ff
   low the stability testbench stopped: the conditioner's common-mode loop gain at the negative
   full-scale peak, read from side p's cut alone, started at -183 deg at 10 kHz, which the margin
   reader refuses as positive feedback. The whole sign-off run then met the same stop at fast. At a
   peak the two sides carry unequal bias, so one side's cut sees only part of a common-mode or
   differential loop; the testbench now records both sides' cuts and reduces them to the injected
   mode, (p + s n) / 2 with s = +1 or -1 (``measure.loop.mode_loop_gain``). Rerun that way, ff low
   and ss with bcs passives give the figures marked "mode read", and the fast corner 66.6/14.5,
   60.7/12.6 and 78.6/14.1. The other crossed rows were read from side p alone; at the quiescent
   point, where both sides match, the two reads agree. Third, the cmfb gain margin at ss with bcs
   passives is 10.8 dB, inside the limit but short of the 12 dB design target, and IM3 at ff with
   wcs passives is -51.6 dBc, inside the limit but short of the 3 dB target; the mirror's share is
   -61.1 dBc there, so the conditioner's class A/B law sets it.

   A seventh crossing, ss at 3.0 V and 125 C with wcs passives, is now the im3_low_hot row, which
   the sign-off run takes on every process corner. Its figures on the circuit as it stands are in
   the datasheet and below. On 2026-12-21, before commit b0daf12 and with the trim plate ties (im3
   testbench, extracted conditioner, ``signoff sim`` on a scratch configuration with that corner
   added), it gave IM3 -51.4 dBc, the mirror's own -61.9 dBc, and the mirror replicas' margin 42 mV,
   under the 50 mV design target. The five mismatch samples that the testbench's sampled row adds
   there gave -52.5 to -49.99 dBc in the first run, the worst with a 23 mV margin, and -53.1 to
   -50.7 dBc with 23 to 45 mV when rerun just before the fix below.

   The N replica xrn set that margin. Its drain sits at vbnc less the cascode's vgs, and the N
   line's diode xln3 (10 um against the follower's 4 um, 1 um long, 5 uA each) held vbnc 50 mV under
   vcm at the quiescent point, since that vgs difference is largest at ss and 125 C (review case
   31). The line also dips with the signal, to 70 mV under vcm where xrn peaks at 0.58 mA, while the
   cascode xrnc kept 218 mV (the testbench's own deck at that crossing, run by hand with the line,
   vcm and the replica's source saved). The diode now has 5 um. The quiescent vbnc then sits 16 mV
   over vcm at the crossing and 18 mV over at fast (operating points of the im3 decks), and 22 mV
   over at tt (the ac testbench's settled node sets), so xrn takes headroom that xrnc did not need.
   The unchanged P replica xrp then set the margin at the crossing, and xrnc at fast. One attempt
   was made. Figures from the im3 testbench (extracted conditioner) on commit b0daf12, before from
   that commit's own runs except at tt and fast, which come from the sign-off run of that day:

   .. list-table::
      :header-rows: 1

      * - corner
        - IM3 (mirror's own), replica margin, before
        - after
      * - ss, 3.0 V, 125 C, wcs
        - -51.5 (-61.9) dBc, 42 mV
        - -51.7 (-62.9) dBc, 83 mV
      * - same, five mismatch samples
        - -53.1 to -50.7 dBc, 23 to 45 mV
        - -53.3 to -51.0 dBc, 70 to 85 mV
      * - tt
        - -57.4 (-70.9) dBc, at least 150 mV
        - -57.4 (-71.2) dBc, 254 mV
      * - slow
        - -54.8 (-66.2) dBc, 150 mV
        - -54.9 (-66.5) dBc, 150 mV
      * - fast
        - -57.0 (-76.2) dBc, at least 150 mV
        - -57.0 (-76.4) dBc, 238 mV

   The other rows after the change (``signoff sim`` on commit b0daf12, extracted conditioner):

   .. list-table::
      :header-rows: 1

      * - testbench
        - tt
        - slow
        - fast
      * - ac: gain, f3db, 30 MHz attenuation
        - 12.02 dB, 5.04 MHz, 45.4 dB
        - 12.02 dB, 5.17 MHz, 45.9 dB
        - 11.99 dB, 4.87 MHz, 45.4 dB
      * - im3, five mismatch samples
        - -59.5 to -57.0 dBc
        - not run
        - not run
      * - noise at 30 MHz
        - -154.39 dBc/Hz
        - not run
        - not run
      * - stab: mirror, conditioner, cmfb
        - 72.7/13.8, 63.5/12.6, 77.4/13.5
        - 77.8/14.4, 65.2/12.7, 76.6/12.6
        - 66.6/14.5, 61.9/12.7, 78.6/14.1
      * - fullscale: 2 MHz amplitude
        - 1.993 mA
        - not run
        - not run
      * - wake: wake-up, error at ready, peak share
        - 2.36 us, 0.014%, 1.0000
        - not run
        - not run
      * - power, power-down at 125 C
        - 8.37 mW, 0.47 uA
        - 0.40 uA
        - 0.63 uA

   The power-down figure at tt is the same with the 10 um diode (0.47 uA in both runs). The
   gain_typ mismatch samples and the fullscale_4m5 and startup testbenches were not rerun.

   The margin has since fallen, and the gain steps' longer replica units, which cost 63 mV of it at
   slow (Mirror IM3 and replica margin), are one known cause. On the circuit as it stands the
   mirror's N replica xrn enters triode by 77 mV at v_in's valley of 0.88 V at the crossing, and the
   mirror's own IM3 is -58.1 dBc there, while the macro's IM3 at the crossing reads -54.0 dBc at
   slow, -56.8 dBc at tt and -59.1 dBc at fast (im3 testbench, extracted conditioner, CI run of
   2026-12-22 on commit c14d79d). Five mismatch samples at the slow crossing (``signoff sim`` with
   ``--samples 5``) give -55.6 to -52.9 dBc, with that replica 81 to 92 mV into triode. The wide
   mode at the same crossing gives -50.5 dBc at slow (-46.5 dBc before the change), and no row holds
   the wide mode there.

Modes
-----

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
   the PMOS rows, gave 52.13 deg and 10.08 dB at tt, no better, and was not kept. The cause was
   the amplifier's own wiring, as the next entries show.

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
   schematic is unchanged, so the corner figures of ``doc/wide_mode.rst`` still hold. Swapping the
   terminals of C2's ``mode_bank`` would take the mode and trim switches off the p node, but it
   would tie the off trim steps' plates, and their spines, to the p node instead. A switch at
   the top plate of the second half alone needs that half on its own TopMetal1 net in the C2
   array and a topology that C_M and C1 do not share.

Band-edge HD3 lost to C2's mode switch at slow
   The CI run of 2026-12-22 on commit 5522ede gave -37.61 dBc of HD3 for the full-scale 4.5 MHz
   tone at slow (fullscale_4m5 testbench, extracted conditioner), against -52.11 dBc before the
   banks were split, with -4.86 % of amplitude and -38.94 dBc of band-edge IM3. In the default
   mode C2's switch carries half of C2 with its source on the p node, which swings about 0.5 V
   about 1.5 V at the band edge, and its gate is at vdda, so at 3.0 V and -40 C it nears cut-off
   at the top of the swing and the signal switches half of C2. A PMOS in parallel, gate on wd,
   makes the switch a transmission gate: -51.94 dBc and -2.17 % against -35.19 dBc and -5.31 %
   without it (schematic, slow). The gate is not yet drawn, and the rows stay open.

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

Mirror loop slowed, model's mirror fit over 0.3 dB
   The longer units have 2.3 times the N and 1.5 times the P gate area of the earlier fingers
   and a lower gm/ID (about 6 against 9 and 8), so the mirror loop's crossing fell from 87 to
   52 MHz at tt (``stab``, schematic, 0.22 pF Miller capacitors). The model testbench's
   second-order fit of the mirror then missed its 0.3 dB up to 60 MHz at tt (0.30 dB), and at
   slow with 0.15 pF (0.32 dB, against 0.17 dB before the steps), so the model testbench
   stopped. The Miller capacitors are now 0.1 pF: fit error 0.262, 0.300 and 0.204 dB and
   model agreement 0.679, 0.642 and 0.685 dB at tt, slow and fast (``model``, extracted
   conditioner). The slow fit stands at its limit.

Mirror loop faster in the lower steps
   The mirror OTA drives the replicas' gates as well as its own output stage, so each group that
   turned off took its gate capacitance off gn and gp, and code 3 crossed at 121 MHz with 9.85 dB
   of gain margin (``stab``, tt, extracted conditioner, 0.1 pF). No Miller value held both this
   margin and the model's mirror fit at slow. Dummy MOS capacitors of each group's size now take
   the place of the group's gates when it turns off, and code 3 has 63.6 deg and 16.78 dB at tt.
   The cost is linearity in the lower steps, where the mirror's own IM3 at code 3 and slow went
   from -73.8 to -66.5 dBc (``im3_step``), close to the -65.7 dBc of code 0 (``im3``, slow, 0.1 pF).

Stability testbench found no quiescent point
   After the replicas were split into groups, the cold start of the stability deck ended in
   ngspice's transient fallback after minutes at tt, where it had converged by gmin stepping.
   Newton's method from the trim search's node sets of the macro diverged too, and from the
   deck's own power-up it needed more than the default 100 iterations. Each point now starts
   from its own power-up with 2000 iterations, and the cold start is the fallback. The drift
   check holds every point against a settled transient (at most 0.053 mV in the runs above).

Power testbench found no operating point
   With 0.1 pF Miller capacitors and the extracted conditioner, the power testbench's cold
   operating point at tt failed through gmin stepping, source stepping and the transient
   fallback. The testbench now ramps the supplies from zero, lets the DAC in as the other
   power-ups do, and averages the supply current from 3.5 to 4 us: 8.681 mW at tt, as the
   gain_steps testbench's operating point gives at code 0.

Power-up transient stopped at 0.39 us
   With group 2's gate lines returned to group 1's lines at code 3, every power-up transient at
   tt stopped at 0.39 us on a time step too small at inp, at every step limit that the testbench
   tries. The same circuit with group 2's switches listed before group 0's failed in the same
   way. Group 2's lines now return to their rails through a series pair listed after the other
   switches, and the power-ups pass at tt, slow, fast and in the ten samples.

Mirror IM3 and replica margin
   More gate charge for the first stage and a higher saturation voltage cost the mirror some
   linearity and headroom in the 0 dB step. At slow (``im3``, extracted conditioner, 0.22 pF)
   the chain's IM3 went from -59.2 to -57.7 dBc, the mirror's own from -67.8 to -64.6 dBc and the
   replica margin from 173 to 110 mV. At tt (schematic) the chain went from -62.0 to -60.3 dBc
   and the mirror from -72.6 to -67.9 dBc. With the 0.1 pF Miller capacitors the slow figures
   are -58.2 dBc for the chain, -65.7 dBc for the mirror and 110 mV of margin.

Noise in the lower steps
   The output noise at 30 MHz comes from the conditioner and stays put while the signal falls,
   so it is 6 dB a step worse against the step's own full scale (-135.8 dBc/Hz at code 3, tt).
   No row applies to the lower steps, and the figure is recorded only.

Layout
------

The conditioner is drawn by ``layout/conditioner.py`` (``make layout``). Figures in this section
come from ``signoff run signoff/conditioner.toml`` and from the netlist of ``signoff extract``.

Each half places its output stage nearest the axis. In the lower NMOS row the output NMOS and its N
replica (5 and 10 fingers of 10 um by 0.5 um) are interleaved as r n r, and farther out the
turnaround diode and output device (10 and 10 fingers of 10 um by 1 um) as t u u t. Every finger
sits on its own island, each group is in common centroid with dummies at its ends, and the cascode
row above repeats the order with two fingers a unit. The output PMOS and its P replica (12 and 24
fingers) share one gate line in the PMOS row over the output NMOS, so X and the gp run to the
replica stay short. Each output joins the N replica of one half and the turnaround of the other, so
the two output lanes cross at the axis, one through Metal2 and the other through Metal4. The shared
qc bias is drawn once where it can be: its 125 um resistor sits in the centre block as six segments,
while the diode, the enable switch and the out_en pull-up (xqo) are split into two parallel halves,
one in each half of the layout. The trim steps' plate ties sit at the end of the fold row, one two-
finger PMOS a bit and half, its fingers joining the C1 and C2 steps of that bit to vi.

The input pair has 18 fingers a side on one diffusion. Nine drain strips a side cannot be placed
symmetrically, so f1 also takes the two end strips, each with one finger and a dummy tied to f1,
and the 17 strips between them follow f1 f2 f2 f1 mirrored about a centre f2 strip. The output
cascode gate line (xmb9, xdc2, xrc) and its replica copies (xsr2, xsr3) are drawn side by side,
the NMOS in the bias row and the two 108 um resistors in the resistor row as six segments each.

The amplifier's MIM capacitors are placed over the rows, and each drops its terminals to the
channel below it, under the piece nearest the axis. Their sizes are set in one table of the
script (``CAP_SIZES``) and their places follow from it. xcf lies against the axis from the bias
row up and sets the height of the rows' block, so C1 starts 6 um over xcf. xcn, xcp and the bias
line capacitors stand in columns from the outer edge of C1 over the resistor and pair rows, the
bias line capacitors two high, and the columns leave about 40 um for xcn and xcp to grow.

.. list-table:: Extracted core, from the local run of 2026-12-22 on commit e9f8297 (``signoff run signoff/conditioner.toml``)
   :header-rows: 1

   * - figure
     - value
   * - area (``conditioner.area_um2``)
     - 149,988 um^2
   * - wiring capacitance (``conditioner.wiring_fF``)
     - 7073 fF
   * - wiring at xp and xn
     - 50.4 fF each
   * - wiring at pp and pn
     - 223.7 and 224.0 fF
   * - wiring at gp_p and gp_n
     - 201.5 and 201.3 fF
   * - wiring at gn_p and gn_n
     - 538.4 and 538.0 fF
   * - noise at 30 MHz (``noise_30m``), tt, slow and fast
     - -153.86, -155.69 and -151.87 dBc/Hz

The node figures are sums of the coupling capacitors on each net in the netlist that pex writes.
Before the output was folded, gp carried 140 fF of wiring with 12 gate fingers on its line,
against 36 now.

The layout before the output cascode gate line and the 20.9 pF xcf (commit 2c83c2c) gave
144,955 um^2, 44.5 fF at xp and xn, 223.8 fF at gp_p and 217.6 fF at gn_p. X gained 6 fF, most
of it from a vdda lane that now runs beside X's lower lane in the channel under the output PMOS.
gp lost 22 fF with the output PMOS and P replica at half their length. gn carries 0.32 pF more,
because xcf's bottom plate (gn, on Metal5) now covers the rows and their Metal4 spines.

p node at 0.48 pF
   The first floorplan placed the C2 units inside the C1 array, and extraction gave each p node
   0.48 pF, mostly to the C1 switch nodes beside the C2 plates and their buses. C2 now has its own
   array below the rows, and R2's upper head shares a channel with the input pair's gates. The p
   node carries 0.21 pF, 0.10 pF of it to vss.

Trim bank not drawable from one unit
   The bank sized each capacitor by a square root of c. Drawn from one 0.2226 pF unit, C2's fixed
   part is 25.5 units, which no whole count matches within LVS's 1%. The bank is now built from
   units with m. The fixed part is 26 steps and C1 is 28.4 pF, exactly four units a step, so
   C(code) = c (0.815 + 0.03135 code) for all three banks and the trim range moved from 0.80 to
   1.27 of c up to 0.815 to 1.285. With the output cascode gate line, the noise testbench's search
   on the extracted core chose code 5 at tt, 0 at slow and 11 at fast. ``benches/trim.inc`` still
   predicts its first code with a fixed part of 0.80, half a step off, and its two further sweeps
   absorb that.

R1 and R2 as parallel halves
   R1 and R2 of both sides are interdigitated across the axis, each as two halves in parallel
   (1 um and 0.5 um wide), with the qc resistor's segments between the two R1n halves. LVS merges
   the halves into the schematic's width. The kit's rppd model adds its width offset and head
   resistance to each half. In an ngspice operating point at tt and 27 C, two 1 um halves of R1
   give 895.7 Ohm against 900.8 Ohm for the single resistor (0.6% low), and two 0.5 um halves of
   R2 give 5529 Ohm against 5594 Ohm (1.2% low).

Unit top plates open
   The kit's cmim cell insets TopMetal1 by 0.395 um on the 12.13 um unit, not by the 0.33 um seen
   elsewhere, so the first TopMetal1 bridges missed the plates and DRC flagged the gaps. The
   bridges now start from the plate measured in the generated cell.

Gate pads below the Metal1 area rule
   Square 0.29 um pads over the gate contacts are under the 0.09 um^2 minimum of Metal1. The pads
   are 0.30 by 0.31 um.

Gate capacitors overlapping
   The larger gate compensation (xcn 31 um, xcp 37.2 um and xcf 54.2 um square) stopped the
   layout script at its own overlap check, with xcn against the 5 pF filter capacitor of pb beside
   it and against xcsn above it. xcsn moved one row up, where it sits between xcn and xcsp. The
   bias line filters have since left the amplifier, and xcf and xcp took the place of the floating
   lines' filter capacitors.

Gate capacitor above the MIM area limit
   xcf at 20.9 pF was first one 118 um square, and DRC reported MIM.g (at most 5625 um^2 in one
   MIM device). LVS adds the areas and perimeters of parallel capacitors and compares both within
   1%, and no set of parallel pieces has both the area and the perimeter of one square. The
   schematic now gives xcf as four 59 um squares (m=4), which the layout draws as a 2 by 2 array
   with the top plates joined on TopMetal1 and the bottom plates on Metal5. The longer edge adds
   0.1% to the capacitance. A piece may grow to 75 um before the array needs a third row.

Latch-up spacing in the output pair
   DRC reported LU.a (P+Activ more than 20 um from an n tap) at the middle of the output PMOS and
   P replica, first drawn as one piece of 38 fingers. The pair is now two pieces
   of 18 fingers and two dummies on either side of an n tap. Each piece holds the pattern q x q
   three times, so both pieces are in common centroid.

Latch-up spacing in the tail source
   The tail source xmt is two pieces of 18 fingers and two dummies on either side of a p tap, so
   no part of its N+ active lies more than 20 um from a substrate tie (LU.b). One piece of 36
   fingers is 52.7 um wide with ties only at its ends, and its middle lies 26 um from the nearest
   one. The kit's LU.b deck flags a piece of N+ active only when no part of it is near a tie, so
   signoff's DRC passes both drawings. A KLayout script run by hand on the current layout (not in
   CI), which takes the p taps grown by 20 um from the N+ active outside the n well and the n taps
   grown by 20 um from the P+ active inside it, leaves nothing of either.
   The split lengthens the tail's wiring, and the conditioner loops' phase margin reads about
   1 deg lower than with one piece (54.23, 55.67 and 54.56 deg at tt, slow and fast in the CI run
   of 2026-12-24 on commit 2ef617f, against 55.15, 56.62 and 55.21 on commit c14d79d, extracted
   core).

Sequencer flow
--------------

wake_seq is placed and routed by ``flow/run.sh`` (``make flow``), and the figures below come from
that script.

Power grid wider than the core
   At 30% core utilisation the core was 53 um wide, and the stock grid's TopMetal2 straps (40 um
   of strap width at a 13.6 um offset) did not fit, so pdngen stopped with PDN-0185. The core
   utilisation is now 20%, which gives a core of 68 by 64 um inside a 103.5 um die.

Sequencer testbenches
---------------------

The sequencer's self-checking testbench and its reset test run in ``benches/logic.py`` (testbench
``logic``), and the figures below come from it.

Unknown outputs reported for every case
   The first reset test counted unknown outputs on the clean RTL. Icarus 13 returns 1 for ``$isunknown`` of a concatenation of bit-selects by a genvar, whatever
   the bits hold. The outputs of each case are now gathered in a wire of their own, and
   ``$isunknown`` reads that wire. A copy of the RTL with ready left out of the reset then gave
   2911 unknowns and one with the counter left out 11039, so the test still sees them.

Verification run time
---------------------

CI ran 54 min on 8 cores before the changes below (fresh clone on commit 37aeb3b), against the
30 min that it must keep. With them, and with the model, sequencer and flow testbenches added, it
ran 21.5 min (fresh clone on commit 8dc01bb: txfilter spec 989 s and faults 278 s, the conditioner's
configuration alongside). Every whole-chain transient spent about 85% of its CPU time in the
device models, and the extracted conditioner held 646 MOS instances, one a finger, against 151
devices of its schematic.

Fingers simulated one by one
   ``make extract`` now merges each group of equal fingers on the same nets into one device with
   m copies (``tools/merge_fingers.py``), and both configurations simulate that netlist through
   the cell's ``extracted`` key. Copies scale every current, charge and noise source as parallel
   devices do, and their one mismatch draw has the spread of the group's whole area. A first
   merge into one device of the summed width and finger count raised the conditioner's gate, bulk
   and well resistance noise five times and the output noise at 30 MHz by 0.26 dB, so it was
   dropped. With copies, the tt noise figure is the same as with single fingers (-154.39 dBc/Hz,
   noise testbench) and the full-scale 2 MHz tone moved by 0.01%, while a full-scale run took
   245 s against 457 s.

Settling runs before every analysis
   Each testbench searched the trim with a settling transient for every trial code (45 to 60 s
   each) and settled again at its own corner. A trial code now starts from the first trial's node
   sets with each flipped bit's buffer, level shifter and bank plates moved to the values of a
   bit that already holds the new state; the operating point converges from them in about 20
   Newton iterations, and the trial's AC response matched the settled one to nine digits (tt, code
   6 to 5). A corner's analysis uses the same node sets when a quick operating point run finds
   its point without gmin stepping or the transient fallback, and settles as before otherwise.
   A deck far from the quiescent point (the stability testbench's full-scale peaks) powers up at
   once: a failed check spent almost 5 min in ngspice's fallbacks.

Truncation tolerance in mixed runs
   ngspice lowers the truncation tolerance from 7 to 1 once XSPICE devices are present. The wake,
   full-scale and power-down decks restore 7 (``xtrtol``): the tt wake-up ran in 602 s against
   840 s with the same wake time (2.36 us) and an error at ready of 0.018 against 0.021%.

Conditioner noise deck without an operating point at slow
   After the mirror's NMOS cascode line was resized (xln3), the conditioner configuration's noise
   deck, a plain deck that searched the trim inside ngspice from a cold operating point, found no
   point at slow: ngspice's transient fallback stopped with a time step too small after 706 s
   (``make check`` in the work tree). That configuration now runs the macro's own noise
   testbench (``benches/noise.py``), which starts from settled node sets and includes the
   schematics of the blocks that the configuration does not list. It gave -156.40 dBc/Hz at slow
   in 1 min 46 s (``signoff sim signoff/conditioner.toml noise --corner slow``).

Power-down current and the convergence shunt
   The power-down current at tt and 125 C fell from 0.78 to 0.47 uA with the merged netlist (pd
   testbench). Every node carries the 10 GOhm shunt of the run's options, 0.33 nA at vdda, and the
   merged netlist has 3862 fewer circuit equations, most of them model-internal nodes of single
   fingers; about 940 of those near vdda would account for the difference. The source of the
   difference was not traced further. The figure still includes the shunts of the remaining nodes,
   so it errs high.

Trim search's node sets missed the split banks' plates
   After the banks were split into halves, every trim trial after the first spent about four
   minutes in ngspice's fallbacks before it settled from a transient (gain_steps testbench, tt,
   extracted conditioner). The extraction names the halves' plates xc1_p_xhalf_s0 and so on, joined
   to the hierarchy with underscores, and the pattern that moves the plates of a flipped trim bit
   knew only the schematic's names. Those plates kept the old code's voltages, and Newton's method
   diverged from them. The pattern now takes both forms, and each further trial takes about 4 s.

Model
-----

Figures in this section come from the model testbench (``signoff sim ... model --corner tt``) on the
extracted conditioner, with the model beside the transistor chain at trim code 5.

Attenuation 6 dB high with a single-pole follower
   The first model held X at the OTA's positive input through one pole at about 300 MHz. Its 5.7 deg
   of lag at 30 MHz leaves R1 a current that the biquad otherwise cancels, and the model gave 51.4 dB
   at 30 MHz against the transistors' 45.4 dB. The extracted follower has a gain of 1.0555 below
   10 MHz and 0.9 deg of lag at 30 MHz. The model now takes the follower's closed loop as a
   second-order section fitted to V_X / V_p of the extracted conditioner, and gives 45.97 dB.

Model corner 1.7% high
   C1 and C2 from lone banks put the model's corner at 5.13 MHz against 5.04 MHz. The extracted
   conditioner has 0.73 pF more at v_in and 0.11 pF more in the C2 branch than the lone banks. The
   model adds them as fixed capacitance beside the trimmed banks and gives 5.042 MHz.

Conditioner loop gain through the X and XFB link
   A voltage source between X and XFB, with v_in driven by a current source, gave 81 dB at 1 MHz and
   no unity crossing, because R1 also drives v_in, which reaches the positive input through C2. The
   follower's closed loop is read from V_X / V_p instead.

Follower fit at the fast corner
   At ff, 125 C, V_X / V_p rose to 1.17 at 100 kHz, where V_p is small and R1's current through the
   follower's output impedance dominates X, and the second-order fit missed by 1.03 dB, so the
   testbench stopped. The follower is fitted from 1 MHz up, which leaves 0.04 dB at fast and moves
   the typical attenuation by 0.007 dB.

Mirror fit with C_M slipped
   With the planted C_M of 1.99 pF, the mirror's second-order section missed the block's response by
   0.45 dB at 100 MHz and the testbench stopped. The fit is judged up to 60 MHz, where it sets the
   attenuation at 30 MHz, and misses there by 0.08 dB with the fault and 0.11 dB as drawn.

Quiescent output current from node sets
   The model's output quiescent current and node B were first read from the node sets of the
   transistor run. Once the trim trial's node sets served the corner directly, fast gave 0.374 mA
   and 1.634 V, the trial's values at 27 C, against 0.559 mA and 1.776 V settled at the corner. Both
   are now read from the chain's operating point at the corner.

Compensation fault too small to move the model
   The mirror OTA's Miller capacitors at a quarter (6 um square) take its loop to 150 to 170 MHz with
   46 deg and 9.2 dB (stab testbench, tt), so gm_mirror fails, but the attenuation at 30 MHz moves by
   0.03 dB in the model and 0.02 dB on transistors, because the loop peaks above 100 MHz. The
   model-moving fault is the C_M slip instead.
