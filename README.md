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

Figures on the schematic, from one `signoff run signoff/txfilter.toml` at the three corners of the
specification. Each testbench chooses the trim code itself at 27 C and nominal supplies.

| row | limit | tt | slow | fast | testbench |
|---|---|---|---|---|---|
| in-band gain at 1 MHz (gain_typ) | 11.79 to 12.29 dB | 12.14, ten mismatch samples 11.86 to 12.24 | 12.11 | 12.25 | ac |
| -3 dB corner (f3db) | 4.65 to 5.35 MHz | 5.01 | 5.09 | 4.78 | ac |
| attenuation at 30 MHz | at least 40 dB | 46.7 | 48.6 | 46.0 | ac |
| output noise at 30 MHz | at most -150 dBc/Hz | -154.2 | -156.6 | -151.7 | noise |
| two-tone IM3 | at most -50 dBc | -55.9, five mismatch samples -54.6 worst | -49.6 | -49.3 | im3 |
| quiescent power | at most 9 mW | 6.20 | | | power |
| power-down current at 125 C | at most 2 uA | 0.41 | 0.35 | 0.56 | pd |
| wake-up to 1% | at most 3 us | 2.62 | 2.98 | 2.36 | wake |
| full-scale 2 MHz amplitude | 1.88 to 2.12 mA | 2.014 | 2.016 | 2.007 | fullscale |
| mirror loops, phase and gain margin | 45 deg, 10 dB | 62.4, 17.4 | 72.5, 19.7 | 62.2, 16.0 | stab |
| conditioner loops | 45 deg, 10 dB | 58.9, 10.6 | 77.9, 15.9 | 58.1, 10.5 | stab |
| common-mode loop | 45 deg, 10 dB | 77.5, 11.6 | 76.7, 10.4 | 78.6, 12.4 | stab |
| bias start-up to 95% | at most 1 us | 0.38 | 0.41 | 0.37 | startup |

The slow corner is ss, 3.0 V, -40 C with wcs passives, and the fast corner ff, 3.6 V, 125 C with bcs
passives. The trim codes chosen were 6 at tt, 1 at slow and 13 at fast. IM3 misses the limit at slow
and fast. The power-down figure includes the 10 GOhm convergence shunt that every run places on
every node, so it errs high.

Rows still open, with their best figures, are listed in `signoff/pending`.

## Use

The tools the project needs are ngspice 45, Icarus Verilog, Python 3 with the packages of
`requirements.txt`, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command. Only a
`signoff` run whose last line reads SIGNOFF PASS is signed off.

```
make typical    # the whole macro at typical, printing its figures
make check      # the tests: pytest, then signoff run on every configuration
```

`make hand BENCH=noise` runs one testbench deck at tt outside signoff, and `make tables` rebuilds the
gm/ID tables in `tools/gmid` from ngspice sweeps.

## Contents

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top `txfilter` |
| benches | signoff testbenches (decks and Python commands), block testbenches in `benches/block` |
| rtl | `wake_seq`, the wake-up sequencer |
| measure | measurement code used by the testbenches, tested in `tests` |
| signoff | the configuration, the locked limits and the pending list |
| tools | the gm/ID table generator and its tables |
| doc | datasheet, design review and design notes |
