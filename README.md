# txfilter

txfilter is a current-mode transmit baseband filter, a hard macro for an automotive telematics
transceiver on IHP SG13G2. It takes the differential current of a transmit DAC, filters it with a
third-order Butterworth low-pass at 5 MHz in the current domain, and delivers a class A/B current to
a current-driven power mixer. A passive real pole and a class A/B mirror of gain two are followed by
an active-inductor biquad, whose class A/B output of NMOS sinks has a differential gain of two, so
the in-band current gain is four. A 1.2 V wake-up sequencer brings the macro out of a true power-down.
Two static pins select the reference transmitter's modes: `wide` halves C_M, C1 and C2 for a 10 MHz
corner (20 MHz channels), and `gain[1:0]` switches groups of the mirror's replica units for in-band
steps of 0, -6, -12 and -18 dB (doc/wide_mode.rst, doc/gain_steps.rst).

```
         vddl domain                 |  vdda domain (sg13_hv, 3.3 V)
 en  --> wake_seq --> level_shift -->+--> bias_en, amp_en, out_en
 trim[3:0] -------->  level_shift -->+--> trim bits (C_M, C1, C2 banks)
 wide, gain[1:0] -->  level_shift -->+--> bank halves, mirror replica groups
                                     |
 inp/inn --> [R_M, C_M] --> mirror (x2, class A/B) --> conditioner (folded 2N + 2P) --> outp/outn
 (DAC current)  real pole     boosted diode             active inductor biquad           (mixer)
                     dump switches ^  ^ cm sinks <---- cmfb <---- senses the R1 common-mode current
                bias (beta multiplier, start-up, power-down) feeds every amplifier and vcm
```

The conditioner follows the active-inductor technique of "A Low Out-of-Band Noise LTE Transmitter
with Current-Mode Approach" (section II.B): a high-pass R2 C2 network around a follower OTA, with C1
at the input, makes the R1 current a second-order low-pass of the input current. The follower's
class A/B output stage has a 33.6 pF capacitor between its gates, which holds them a fixed step
apart at the signal frequency, so the floating class A/B pair does not hand the gates' charge over
at each zero crossing of a full-scale band-edge tone (doc/design_notes.rst).

The output departs from the specification's N-only wording. Each output sinks twice the NMOS current
of one side's output stage and, through an NMOS turnaround mirror, twice the PMOS current of the
other side's, so the differential output is four times the R1 current whatever the class A/B law of
the output stage. The mixer still sees only NMOS sinks, class A/B. An N-only output, a copy of the
NMOS alone, was built first and kept its IM3 within -50 dBc only at typical, because its law's
balance moves with the bias current over the corners. Three N-only attempts and the review of the
change are recorded in doc/design_notes.rst and doc/design_review.rst. outp sinks more as inp rises.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), lists every row of the specification and of
the project's own checks at every corner, with its source and run, and shows the main curves. The
figures below come from the same run, the CI run of 2026-12-24 on commit 2ef617f (`.ci/run` in a
fresh clone with an empty HOME, `signoff run` on both configurations). The whole chain is simulated
with the conditioner extracted from its layout (capacitance only) and the other blocks from their
schematics. Each testbench chooses the trim code itself at 27 C and nominal supplies (4 at tt, 0 at
slow, 11 at fast in the default mode).

That run ended with SIGNOFF PASS for the conditioner and SIGNOFF OPEN for txfilter, 43 of 50 rows
met, every miss on the pending list, and the three fault cases caught, in 47 minutes.

| row | limit | tt | slow | fast | testbench |
|---|---|---|---|---|---|
| in-band gain at 1 MHz | 11.79 to 12.29 dB | 12.03; ten mismatch samples (gain_typ) 11.90 to 12.21 | 12.03 | 12.00 | ac |
| -3 dB corner (f3db) | 4.65 to 5.35 MHz | 5.03 | 4.97 | 4.82 | ac |
| attenuation at 30 MHz | at least 40 dB | 44.6 | 45.7 | 44.3 | ac |
| output noise at 30 MHz | at most -150 dBc/Hz | -153.78 | -155.69 | -151.74 | noise |
| two-tone IM3 | at most -50 dBc | -58.6; five mismatch samples -61.7 to -56.2 | -56.2 | -60.2 | im3 |
| two-tone IM3 at 3.0 V and 125 C (im3_low_hot) | at most -50 dBc | -56.8 | -54.0 | -59.1 | im3 |
| quiescent power | at most 9 mW | 8.68 | | | power |
| power-down current at 125 C | at most 2 uA | 0.74 | 0.63 | 0.97 | pd |
| wake-up to 1% | at most 3 us | 2.42 | 2.44 | 2.38 | wake |
| full-scale 2 MHz amplitude | 1.88 to 2.12 mA | 1.996 | 1.994 | 1.982 | fullscale |
| mirror loops, phase and gain margin | 45 deg, 10 dB | 66.0, 16.2 | 69.1, 16.9 | 58.7, 18.9 | stab |
| conditioner loops | 45 deg, 10 dB | 54.2, 10.3 | 55.7, 10.2 | 54.6, 12.0 | stab |
| common-mode loop | 45 deg, 10 dB | 77.4, 13.9 | 76.4, 12.9 | 78.6, 14.6 | stab |
| bias start-up to 95% | at most 1 us | 0.38 | 0.41 | 0.37 | startup |
| model against transistors, attenuation at 30 MHz | at most 1.5 dB | 0.36 | 0.41 | 0.38 | model |
| sequencer testbench, reset test, layout | 0 failures, 0 unknowns, 0 violations | 0, 0, 0 (slack 28.96 and 0.113 ns) | | | logic, flow |
| full-scale 4.5 MHz tone, HD3 (hd3_4m5) | at most -50 dBc | -52.0 | -37.7 (open) | -55.7 | fullscale_4m5 |
| full-scale 4.5 MHz tone, amplitude (fullscale_4m5) | within 2 % | -1.72 | -4.73 (open) | -0.60 | fullscale_4m5 |
| two tones at 4.0 and 4.4 MHz, IM3 (im3_edge) | at most -50 dBc | -46.8 (open); five samples -47.6 to -46.0 (open) | -39.0 (open) | -51.4 | im3_edge |
| wake-up, largest output against the settled crest (wake_peak) | at most 1.0 | 0.9992 | 0.9984 | 0.9996 | wake |
| output noise at 30 MHz, drawn conditioner's configuration | at most -150 dBc/Hz | -153.78 | -155.69 | -151.74 | noise |

The modes, from the same run:

| row | limit | tt | slow | fast | testbench |
|---|---|---|---|---|---|
| wide mode: -3 dB corner (f3db_wide) | 9.3 to 10.7 MHz | 10.04 | 10.02 | 9.78 | ac |
| wide mode: attenuation at 60 MHz | at least 40 dB | 44.8 | 47.0 | 43.3 | ac |
| wide mode: output noise at 80 MHz | at most -150 dBc/Hz | -154.36 | -156.94 | -152.15 | noise |
| wide mode: IM3 at 3.8 and 4.2 MHz | at most -50 dBc | -53.5 | -51.0 | -55.7 | im3 |
| wide mode: full-scale 9 MHz HD3 (hd3_9m_wide) | at most -50 dBc | -57.0 | -47.6 (open) | -56.3 | fullscale_4m5 |
| wide mode: full-scale 9 MHz amplitude (fullscale_9m_wide) | within 2 % | -2.83 (open) | -4.83 (open) | -1.23 | fullscale_4m5 |
| wide mode: quiescent power | at most 9 mW at tt | 8.68 | | 15.43 (figure) | power |
| wide mode: wake-up | at most 3 us | 2.42 | 2.44 | 2.38 | wake |
| wide mode: model against transistors at 60 MHz | at most 1.5 dB | not measured (open) | not measured (open) | not measured (open) | model |
| gain steps of codes 1, 2, 3 | 6.02, 12.04, 18.06 dB within 0.1 dB | 6.017, 12.04, 18.06; ten samples 5.997 to 6.039, 12.01 to 12.07, 18.03 to 18.09 | 6.015, 12.03, 18.05 | 6.018, 12.04, 18.06 | gain_steps |
| IM3 in gain code 3 | at most -50 dBc | -67.5 | -62.7 | -72.2 | im3_step |
| mirror loops in gain code 3 | 45 deg, 10 dB | 63.6, 16.8 | 66.6, 18.0 | 56.6, 19.4 | stab |

The mode table of the datasheet gives the corner, gain, power, noise and IM3 in each mode at tt. The
output noise at 30 MHz against each gain step's own full scale is -153.8, -147.8, -141.8 and
-135.8 dBc/Hz for codes 0 to 3 at tt, and the quiescent power 8.683, 7.924, 7.545 and 7.355 mW.
HD3 and amplitude against frequency and level, the input impedance, the output compliance and the
supply current by block are records of `make records` in doc/records, made on an earlier circuit
(commit d731cb0) and not rerun for the modes.

The slow corner is ss, 3.0 V, -40 C with wcs passives, and the fast corner ff, 3.6 V, 125 C with bcs
passives. The row im3_low_hot takes IM3 at 3.0 V and 125 C on each process corner with its
passives. Six other crossings of the specification's ranges were run on an earlier commit
(f055fc9) and are recorded in doc/design_notes.rst.
The power-down figure includes the 10 GOhm convergence shunt that every run places on every node,
so it errs high. The sequencer enables the output 1.86 us after en and raises ready 2.7 us after en.

Rows still open, with their best figures, are listed in `signoff/pending`.

## Use

The tools the project needs are ngspice 45, Icarus Verilog, OpenVAF, Python 3 with the packages of
`requirements.txt`, the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME`
(with OpenROAD, Yosys and KLayout), and `signoff`, the sign-off command. Only a
`signoff` run whose last line reads SIGNOFF PASS is signed off.

```
make typical    # the whole macro at typical, printing its figures
make check      # the tests: pytest, then signoff run on every configuration
```

`make hand BENCH=noise` runs one testbench deck at tt outside signoff, and `make tables` rebuilds the
gm/ID tables in `tools/gmid` from ngspice sweeps. `make extract` writes the netlist that every
simulation of the drawn conditioner uses: Magic's extraction (`signoff extract`), with each device's
parallel fingers merged into one device with copies by `tools/merge_fingers.py`, which keeps every
net and capacitor. After a `signoff run` of both configurations, `python3 doc/datasheet.py --run
"NAME OF THE RUN"` redraws the datasheet's curves and tables from `build/signoff` and `doc/records`.

`make model` compiles the Verilog-A model into `build/txfilter.osdi`, and `make records` writes the
records that are too long for CI into `doc/records`. It first runs the model testbench at every
corner and then the model's trim table, responses and noise spectrum (`make records-model`). Then
come the transistor records with the conditioner extracted (`make records-chain`): HD3, amplitude
error and output stack margins of a full-scale tone from 1 to 5 MHz and of a 4.5 MHz tone from 0.1
to 1.0 of full scale, the differential input impedance from 1 to 30 MHz, and the output compliance,
each at tt, slow and fast. A run that fails is written as a `failed` row with its reason. `python3
doc/datasheet.py --records-only` redraws the datasheet's plots and tables of these records.

`make flow` places and routes wake_seq with the stock OpenROAD-flow-scripts flow (`FLOW_HOME`,
platform ihp-sg13g2) through `flow/run.sh`, the same script as the signoff testbench `flow`. It
times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together with a 5%
derate, and prints the detailed router's violation count and the worst setup and hold slack. A run
takes about two minutes on two threads and leaves the GDS, databases and logs in `build/flow`.

## Contents

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top `txfilter` |
| benches | signoff testbenches (decks and Python commands), block testbenches in `benches/block` |
| rtl | `wake_seq`, the wake-up sequencer |
| flow | the sequencer's OpenROAD flow: configuration, constraints and run script |
| model | the Verilog-A model of the chain and its SPICE wrapper |
| measure | measurement code used by the testbenches, tested in `tests` |
| signoff | the configuration, the locked limits and the pending list |
| tools | the gm/ID table generator and its tables, the finger merge, the model and transistor record tools |
| doc | datasheet and its generator, model page, the corner mode and gain step pages, design review, design notes, the recorded attempts (`doc/attempts`) and the records of `make records` (`doc/records`) |
