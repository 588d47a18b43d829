# txfilter

txfilter is a current-mode transmit baseband filter, a hard macro for an automotive telematics
transceiver on IHP SG13G2. It takes the differential current of a transmit DAC, filters it with a
third-order Butterworth low-pass at 5 MHz in the current domain, and delivers a class A/B current to
a current-driven power mixer. A passive real pole and a class A/B mirror of gain two are followed by
an active-inductor biquad, whose N-only class A/B output has a differential gain of two, so the
in-band current gain is four. A 1.2 V wake-up sequencer brings the macro out of a true power-down.

```
         vddl domain                 |  vdda domain (sg13_hv, 3.3 V)
 en  --> wake_seq --> level_shift -->+--> bias_en, amp_en, out_en
 trim[3:0] -------->  level_shift -->+--> trim bits (C_M, C1, C2 banks)
                                     |
 inp/inn --> [R_M, C_M] --> mirror (x2, class A/B) --> conditioner (N-only, k = 4) --> outp/outn
 (DAC current)  real pole     boosted diode             active inductor biquad           (mixer)
                     dump switches ^  ^ cm sinks <---- cmfb <---- senses the R1 common-mode current
                bias (beta multiplier, start-up, power-down) feeds every amplifier and vcm
```

The conditioner follows the active-inductor technique of "A Low Out-of-Band Noise LTE Transmitter
with Current-Mode Approach" (section II.B): a high-pass R2 C2 network around a follower OTA, with C1
at the input, makes the R1 current a second-order low-pass of the input current. Only the NMOS of the
OTA's class A/B output stage is copied to the mixer.

## Results

Figures at the typical corner (tt, 3.3 V, 27 C) on the schematic, from `signoff sim
signoff/txfilter.toml BENCH --corner tt`. The trim code is chosen by each testbench at 27 C.

RESULTS_TABLE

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
