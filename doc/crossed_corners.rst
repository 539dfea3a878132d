=====================================
powder-lag at crossed corners
=====================================

1 Conditions
============

The sign-off corners move process, supply and temperature together (ss at
1.62 V, ff at 1.98 V). The specification allows every supply from 1.62 to
1.98 V and every temperature from 0 to 70 C at every process, so the
shortest bench of each block was also run at the crossings that these ranges
allow. The figures below come from one run of `make crossed`
(`benches/crossed_corners.toml`, `signoff sim` with `--samples 0`) on
2026-12-20, on the schematics with estimated wire loads, on the working tree
of commit 6a70c4b. That tree also held uncommitted changes to
`spice/preamp_pair.spice` (input hold in reset) and `spice/testmux.spice`.
No mismatch was drawn, so the offset and skew figures are those of the
nominal circuit.

The following table lists the corners. DVDD sets the levels of CLK, RST_N
and TEST. The last two corners run the power bench only, and the two before
them every other bench.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 14

   * - Corner
     - Process
     - AVDD (V)
     - DVDD (V)
     - Temp (C)
     - Res, cap
   * - ff_1v62_70c
     - ff
     - 1.62
     - 1.62
     - 70
     - low
   * - ss_1v98_0c
     - ss
     - 1.98
     - 1.98
     - 0
     - high
   * - sf_1v62_0c
     - sf
     - 1.62
     - 1.62
     - 0
     - typical
   * - sf_1v62_70c
     - sf
     - 1.62
     - 1.62
     - 70
     - typical
   * - fs_1v62_0c
     - fs
     - 1.62
     - 1.62
     - 0
     - typical
   * - fs_1v62_70c
     - fs
     - 1.62
     - 1.62
     - 70
     - typical
   * - tt_rc_high
     - tt
     - 1.80
     - 1.80
     - 27
     - high
   * - tt_rc_low
     - tt
     - 1.80
     - 1.80
     - 27
     - low
   * - tt_avdd_high
     - tt
     - 1.98
     - 1.62
     - 27
     - typical
   * - tt_avdd_low
     - tt
     - 1.62
     - 1.98
     - 27
     - typical
   * - ff_avdd_high
     - ff
     - 1.98
     - 1.62
     - 70
     - low
   * - ff_avdd_low
     - ff
     - 1.62
     - 1.98
     - 70
     - low

2 Results
=========

2.1 Preamp
----------

The following table gives the preamp figures of the gain, loop and noise
benches. Both channels agree to the digits shown except where two values
are given (A, B).

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 10 10 10 12

   * - Corner
     - Gain (dB)
     - Out - VCMP (mV)
     - VREF (V)
     - VCMP (V)
     - Tail Vsd (mV)
     - Phase margin (deg)
     - Noise (uVrms)
     - High-pass corner (Hz)
   * - ff_1v62_70c
     - 19.928
     - 0.538
     - 0.251
     - 0.780
     - 621
     - 73.5
     - 13.03
     - 1.66
   * - ss_1v98_0c
     - 19.930
     - 0.156, 0.138
     - 0.387
     - 1.031
     - 677
     - 77.0
     - 13.36
     - 0.0052
   * - sf_1v62_0c
     - 19.923
     - -0.105, -0.095
     - 0.342
     - 0.933
     - 333
     - 75.9
     - 13.40
     - 0.028
   * - sf_1v62_70c
     - 19.927
     - 0.366
     - 0.238
     - 0.751
     - 580
     - 74.8
     - 13.03
     - 1.89
   * - fs_1v62_0c
     - 19.926
     - 0.196, 0.232
     - 0.400
     - 1.059
     - 360
     - 76.1
     - 13.39
     - 0.0041
   * - fs_1v62_70c
     - 19.937
     - 1.624, 1.625
     - 0.296
     - 0.879
     - 606
     - 75.0
     - 13.03
     - 0.57
   * - tt_rc_high
     - 19.932
     - -0.032, -0.029
     - 0.331
     - 0.926
     - 623
     - 76.6
     - 13.28
     - 0.064
   * - tt_rc_low
     - 19.931
     - -0.032, -0.029
     - 0.331
     - 0.926
     - 623
     - 74.4
     - 13.30
     - 0.083
   * - tt_avdd_high
     - 19.932
     - 0.004, -0.016
     - 0.331
     - 0.926
     - 802
     - 75.6
     - 13.29
     - 0.073
   * - tt_avdd_low
     - 19.930
     - -0.052, -0.045
     - 0.331
     - 0.926
     - 444
     - 75.6
     - 13.29
     - 0.073

2.2 Front end
-------------

The following table gives the start-up, offset, skew and power figures.
The offset is the nominal trip point of each channel, input-referred, and
both channels read the same. The skew is the nominal delay difference of
the two channels at 150 Hz. Power is listed against the corner at which it
was run.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 12 18 12

   * - Corner
     - Start-up (ms)
     - Offset (mV)
     - Skew (us)
     - Power corner
     - Power (uW)
   * - ff_1v62_70c
     - 0.120
     - -0.655
     - 0.000
     - ff_1v62_70c
     - 5.23
   * - ss_1v98_0c
     - 0.160
     - -1.130
     - 0.000
     - ss_1v98_0c
     - 7.45
   * - sf_1v62_0c
     - 0.140
     - -1.130
     - 0.000
     - sf_1v62_0c
     - 4.93
   * - sf_1v62_70c
     - 0.120
     - -0.655
     - 0.000
     - sf_1v62_70c
     - 5.19
   * - fs_1v62_0c
     - 0.140
     - -1.130
     - 0.000
     - fs_1v62_0c
     - 4.96
   * - fs_1v62_70c
     - 0.120
     - -0.655
     - 0.000
     - fs_1v62_70c
     - 5.24
   * - tt_rc_high
     - 0.140
     - -1.130
     - 0.000
     - tt_rc_high
     - 5.68
   * - tt_rc_low
     - 0.120
     - -1.130
     - 0.000
     - tt_rc_low
     - 5.68
   * - tt_avdd_high
     - 0.140
     - -1.130
     - 0.000
     - ff_avdd_high
     - 10.17
   * - tt_avdd_low
     - 0.140
     - -1.130
     - 0.000
     - ff_avdd_low
     - 5.21

The offset reading moves in steps of about 0.24 mV, half the ramp's step
of a clock period, so the two values above differ by two steps.

3 Limits
========

No figure missed a row's limit at these corners: gain 19.92 to 19.94 dB
(19 to 21 dB), output against VCMP within 1.63 mV (2 mV), phase margin
73.5 deg or more (60 deg), noise 13.40 uVrms or less (20 uVrms), start-up
0.16 ms or less (10 ms), and power 10.17 uW or less (12 uW, a limit that
the specification states at tt, 1.8 V and 27 C only). The offset and skew
rows judge mismatch statistics, which a nominal run cannot give.

The high-pass corner, which no row judges, rose above its 0.5 Hz target
(powder-lag design review and its tests, Section 2, fault 2) at 70 C with
AVDD at 1.62 V: 1.66 Hz at ff, 1.89 Hz at sf and 0.57 Hz at fs. Section 3
of the README gives 0.48 Hz at the sign-off corner ff_hot (1.98 V).

Power rose to 10.17 uW with AVDD at 1.98 V and DVDD at 1.62 V at ff and
70 C, against 5.21 uW with the supplies the other way round. CLK, RST_N and
TEST then drive gates in the AVDD domain from 0.36 V below AVDD. The share
of each input was not simulated.

4 After the supply mend
=======================

The pfets that CLK, RST_N and TEST drive in the AVDD domain were then made
long (the reset driver from 0.84/0.15 to 0.42/2, the first clock buffer
from 0.42/1 to 0.42/2, the test enable from 1/0.15 to 0.42/1). The power
bench was run again at the two supply orders at ff and 70 C
(`signoff sim benches/crossed_corners.toml power --corner
ff_avdd_high,ff_avdd_low --samples 0`, schematic, working tree of commit
6304f61 with those changes) and read 6.58 uW with AVDD at 1.98 V and DVDD
at 1.62 V, against 5.21 uW the other way round. The other benches were not
run again after this change, nor on the extracted pair.
