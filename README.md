# txfilter

txfilter is a current-mode transmit baseband filter, a hard macro for an automotive telematics
transceiver on IHP SG13G2. It takes the differential current of a transmit DAC, filters it with a
third-order Butterworth low-pass at 5 MHz in the current domain, and delivers a class A/B current to
a current-driven power mixer. A passive real pole and a class A/B mirror of gain two are followed by
an active-inductor biquad, whose class A/B output of NMOS sinks has a differential gain of two, so
the in-band current gain is four. A 1.2 V wake-up sequencer brings the macro out of a true power-down.

```
         vddl domain                 |  vdda domain (sg13_hv, 3.3 V)
 en  --> wake_seq --> level_shift -->+--> bias_en, amp_en, out_en
 trim[3:0] -------->  level_shift -->+--> trim bits (C_M, C1, C2 banks)
                                     |
 inp/inn --> [R_M, C_M] --> mirror (x2, class A/B) --> conditioner (folded 2N + 2P) --> outp/outn
 (DAC current)  real pole     boosted diode             active inductor biquad           (mixer)
                     dump switches ^  ^ cm sinks <---- cmfb <---- senses the R1 common-mode current
                bias (beta multiplier, start-up, power-down) feeds every amplifier and vcm
```

The conditioner follows the active-inductor technique of "A Low Out-of-Band Noise LTE Transmitter
with Current-Mode Approach" (section II.B): a high-pass R2 C2 network around a follower OTA, with C1
at the input, makes the R1 current a second-order low-pass of the input current.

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
figures below come from the same run, the CI run of 2026-12-21 on commit 8dc01bb (`.ci/run` in a
fresh clone, `signoff run` on both configurations). The whole chain is simulated with the
conditioner extracted from its layout (capacitance only) and the other blocks from their schematics.
Each testbench chooses the trim code itself at 27 C and nominal supplies (5 at tt, 0 at slow, 12 at
fast).

| row | limit | tt | slow | fast | testbench |
|---|---|---|---|---|---|
| in-band gain at 1 MHz | 11.79 to 12.29 dB | 12.02; ten mismatch samples (gain_typ) 11.92 to 12.11 | 12.02 | 11.99 | ac |
| -3 dB corner (f3db) | 4.65 to 5.35 MHz | 5.04 | 5.17 | 4.87 | ac |
| attenuation at 30 MHz | at least 40 dB | 45.4 | 45.9 | 45.4 | ac |
| output noise at 30 MHz | at most -150 dBc/Hz | -154.39 | -156.40 | -152.50 | noise |
| two-tone IM3 | at most -50 dBc | -57.4; five mismatch samples -59.5 to -57.0 | -54.9 | -57.0 | im3 |
| quiescent power | at most 9 mW | 8.37 | | | power |
| power-down current at 125 C | at most 2 uA | 0.47 | 0.40 | 0.63 | pd |
| wake-up to 1% | at most 3 us | 2.36 | 2.38 | 2.36 | wake |
| full-scale 2 MHz amplitude | 1.88 to 2.12 mA | 1.993 | 1.996 | 1.980 | fullscale |
| mirror loops, phase and gain margin | 45 deg, 10 dB | 72.7, 13.8 | 77.8, 14.4 | 66.6, 14.5 | stab |
| conditioner loops | 45 deg, 10 dB | 63.5, 12.6 | 65.2, 12.7 | 61.9, 12.7 | stab |
| common-mode loop | 45 deg, 10 dB | 77.4, 13.5 | 76.6, 12.6 | 78.6, 14.1 | stab |
| bias start-up to 95% | at most 1 us | 0.38 | 0.41 | 0.37 | startup |
| model against transistors, attenuation at 30 MHz | at most 1.5 dB | 0.59 | 0.63 | 0.53 | model |
| sequencer testbench, failed checks | 0 | 0 of 59 | | | logic |
| sequencer reset test, unknown outputs | 0 | 0 | | | logic |
| sequencer layout: route violations, worst setup and hold slack | 0, at least 0 ns | 0, 28.96 ns, 0.113 ns | | | flow |
| output noise at 30 MHz, drawn conditioner's configuration | at most -150 dBc/Hz | -154.39 | -156.40 | -152.50 | noise |

The Verilog-A model (doc/model.rst) gives 45.96, 46.53 and 45.89 dB of attenuation at 30 MHz, -3 dB
corners of 5.04, 5.14 and 4.95 MHz and -154.45, -156.45 and -152.55 dBc/Hz of noise at 30 MHz at
tt, slow and fast, beside the transistors' figures above. The flow's slack is the worst of the
slow and fast Liberty corners.

The project's own rows, from the same run: the operating points of the noise and stability
testbenches move by less than 1 uV when left to settle for 2 us (noise_op, stab_op, at most 5 mV);
the output's error at ready's rise is 0.014, 0.013 and 0.020% (wake_ready, at most 1%); the
largest output current during the wake-up is 1.0000, 0.9999 and 1.0000 of the settled crest
(wake_peak, at most 1.0); a full-scale 4.5 MHz tone at slow comes out 3.9% under the AC response
with HD3 at -35.1 dBc (fullscale_4m5 and hd3_4m5, open and out of reach within the power row, with
their three attempts in doc/attempts). The mirror's own IM3 inside the chain is -71.2, -66.5 and
-76.4 dBc, with its replicas at least 149.7 mV in saturation at the peaks (slow).

The slow corner is ss, 3.0 V, -40 C with wcs passives, and the fast corner ff, 3.6 V, 125 C with bcs
passives. The crossed corners of the specification's ranges are recorded in doc/design_notes.rst.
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
| doc | datasheet and its generator, model page, design review, design notes, the 4.5 MHz attempts (`doc/attempts`) and the records of `make records` (`doc/records`) |
