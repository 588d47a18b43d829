4.5 MHz full scale at slow: mirror revision
===========================================

Attempt 1 of 3 for the rows fullscale_4m5 and hd3_4m5.

The 4.5 MHz testbench was run at slow on the extracted conditioner with the previous and the
revised mirror (``signoff sim signoff/txfilter.toml fullscale_4m5 --corner slow``); the revision is
described in the Mirror section of the design notes.

.. list-table::
   :header-rows: 1

   * - mirror
     - amplitude error
     - HD3 at the output
     - HD3 in the mirror's output current
   * - previous
     - -6.9 %
     - -41.3 dBc
     -
   * - revised
     - -4.4 %
     - -37.4 dBc
     - -54.4 dBc (hand run of the same deck)

The mirror's own output is 17 dB cleaner than the chain's, and the differential X node already
carries -39.1 dBc, so the distortion arises in the conditioner's follower (design notes, "HD3
-37 dBc of a full-scale 4.5 MHz tone at slow").
