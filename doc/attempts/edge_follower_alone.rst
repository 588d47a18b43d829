4.5 MHz full scale at slow: the conditioner alone
=================================================

The conditioner was run alone at slow (``benches/block/conditioner_4m5.sp``: ss, 3.0 V, -40 C,
wcs passives, code 0, 7.1 uA bias, vcm 1.463 V), driven by an ideal differential current of
0.35 mA a side at 4.5 MHz, so that X swings as in the chain. The mirror is absent, so every figure
below belongs to the OTA and its R1, C1, C2 and R2 network.

.. list-table::
   :header-rows: 1

   * - level
     - HD3 at the output
     - R1 current HD3
     - follower error, fundamental and third harmonic
     - output devices
   * - 1.0
     - -35.3 dBc
     - -36.5 dBc
     - 17.3 mV, 5.1 mV
     - N 9.1 to 424 uA, P 11.5 to 425 uA
   * - 0.1
     - -49.6 dBc
     - -51.2 dBc
     - 3.2 mV, 0.10 mV
     - N 33 to 75 uA

The OTA alone reproduces the chain's -35.1 and -48.9 dBc, so both mechanisms sit in the follower.
The replicas copy the stage current to within 0.6 uA, and the R1 current (a linear function of
v_in - X) already carries the third harmonic, so the distortion is the follower error at X.

The error is a spike at each X extreme, which is where the R1 current, and with it the stage
current, crosses zero. The floating class A/B devices hand over there within about 30 ns, each going
from 50 to 70 uA down to zero, and both gate lines move by about 0.35 V. The first stage must supply
C_g dV_g/dt at the instant the output current has its highest slope and the stage its lowest gm, and
it does so through a follower error of up to 25 mV, at which the input pair (gm/ID 16.6) is already
compressing. The loop gain at 4.5 MHz is only about 15 (error fundamental 3.2 mV of 48 mV at 0.1 of
full scale). In class A the stage's law (moderate inversion, a sinh-like expansion) gives the same
error shape at a lower level, which is the slow corner's -49.6 dBc at 0.1 of full scale: the stage
current swings by 43 % of Iq there, and Iq and the first stage's gm are both lower at slow.

Diagnostic variants at full scale, from the same deck:

.. list-table::
   :header-rows: 1

   * - variant
     - HD3
     - note
   * - as drawn
     - -35.3 dBc
     -
   * - replica gate loads removed (output invalid, X HD3 read)
     - -38.6 dBc at X
     - against -36.5 dBc at X as drawn
   * - output cascode 3 times wider, sinks 4 times wider
     - -35.4 dBc
     - margins alone do not move HD3
   * - output devices, replicas and stack copies at L = 0.5 um
     - -38.5 dBc
     - half the gate load for the same gm
