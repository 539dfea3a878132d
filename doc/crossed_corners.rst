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
2026-12-20, on commit a81a587. The preamp pair was simulated from its
extracted layout (capacitance only) and the other blocks from their
schematics with estimated wire loads. No mismatch was drawn, so the offset
and skew figures are those of the nominal circuit.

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
benches. Where two values are given they are channels A and B.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 8 8 8 12 12 12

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
     - 19.902, 19.872
     - 0.366, 0.367
     - 0.251
     - 0.780
     - 622
     - 74.0
     - 13.41
     - 1.75
   * - ss_1v98_0c
     - 19.908, 19.884
     - -0.033, 0.013
     - 0.387
     - 1.031
     - 676
     - 77.2
     - 13.66
     - 0.0050
   * - sf_1v62_0c
     - 19.898, 19.872
     - -0.116, -0.122
     - 0.342
     - 0.933
     - 333
     - 76.2
     - 13.73
     - 0.026
   * - sf_1v62_70c
     - 19.904, 19.877
     - 0.243, 0.243
     - 0.238
     - 0.751
     - 580
     - 75.1
     - 13.38
     - 1.95
   * - fs_1v62_0c
     - 19.902, 19.875
     - 0.122, 0.037
     - 0.400
     - 1.059
     - 360
     - 76.4
     - 13.71
     - 0.0039
   * - fs_1v62_70c
     - 19.913, 19.886
     - 1.011, 1.011
     - 0.296
     - 0.879
     - 607
     - 75.3
     - 13.38
     - 0.70
   * - tt_rc_high
     - 19.910, 19.886
     - -0.030, -0.024
     - 0.331
     - 0.926
     - 623
     - 76.8
     - 13.59
     - 0.063
   * - tt_rc_low
     - 19.902, 19.872
     - -0.030, -0.024
     - 0.331
     - 0.926
     - 623
     - 74.9
     - 13.69
     - 0.080
   * - tt_avdd_high
     - 19.907, 19.880
     - -0.001, 0.007
     - 0.331
     - 0.926
     - 802
     - 75.9
     - 13.63
     - 0.071
   * - tt_avdd_low
     - 19.905, 19.878
     - -0.047, -0.055
     - 0.331
     - 0.926
     - 444
     - 76.0
     - 13.64
     - 0.071

The phase margin is the lower of the two channels' and the noise the higher.

2.2 Front end
-------------

The following table gives the start-up, offset, skew and power figures.
The offset is the nominal trip point of each channel, input-referred, read
by the offset bench's search. The skew is the nominal delay difference of
the two channels at 150 Hz. Power is listed against the corner at which it
was run.

.. list-table::
   :header-rows: 1
   :widths: 18 12 16 12 18 12

   * - Corner
     - Start-up (ms)
     - Offset A, B (mV)
     - Skew (us)
     - Power corner
     - Power (uW)
   * - ff_1v62_70c
     - 0.120
     - -0.015, -0.015
     - -0.056
     - ff_1v62_70c
     - 5.54
   * - ss_1v98_0c
     - 0.160
     - -0.015, -0.015
     - 0.014
     - ss_1v98_0c
     - 6.62
   * - sf_1v62_0c
     - 0.140
     - -0.015, -0.015
     - 0.015
     - sf_1v62_0c
     - 5.24
   * - sf_1v62_70c
     - 0.120
     - -0.015, -0.015
     - -0.057
     - sf_1v62_70c
     - 5.44
   * - fs_1v62_0c
     - 0.140
     - -0.015, -0.046
     - 0.015
     - fs_1v62_0c
     - 5.33
   * - fs_1v62_70c
     - 0.140
     - -0.014, -0.015
     - -0.016
     - fs_1v62_70c
     - 5.54
   * - tt_rc_high
     - 0.140
     - -0.014, -0.014
     - 0.015
     - tt_rc_high
     - 6.05
   * - tt_rc_low
     - 0.120
     - -0.015, -0.015
     - 0.015
     - tt_rc_low
     - 6.05
   * - tt_avdd_high
     - 0.140
     - 0.294, 0.294
     - 0.014
     - ff_avdd_high
     - 6.99
   * - tt_avdd_low
     - 0.140
     - -0.736, -0.736
     - 0.015
     - ff_avdd_low
     - 5.54

The search resolves 16 uV, and a nominal trip near zero reads -0.015 mV.
The trip moves with DVDD against AVDD, because CLK's swing sets the
charge that the comparators' clock buffers kick onto their inputs.

3 Limits
========

No figure missed a row's limit at these corners: gain 19.87 to 19.91 dB
(19 to 21 dB), output against VCMP within 1.01 mV (2 mV), phase margin
74.0 deg or more (60 deg), noise 13.73 uVrms or less (20 uVrms), start-up
0.16 ms or less (10 ms), and power 6.99 uW or less (12 uW, a limit that
the specification states at tt, 1.8 V and 27 C only). The offset and skew
rows judge mismatch statistics, which a nominal run cannot give.

The high-pass corner, which no row judges, rose above its 0.5 Hz target
(powder-lag design review and its tests, Section 2, fault 2) at 70 C with
AVDD at 1.62 V: 1.75 Hz at ff, 1.95 Hz at sf and 0.70 Hz at fs. The
well junctions leak most there, and the nfet pair of the pseudo-resistor
was made strong enough to carry their current. Section 3 of the README
gives 1.75 Hz at the sign-off corner ff_hot.

With AVDD at 1.98 V and DVDD at 1.62 V at ff and 70 C the front end drew
6.99 uW, against 5.54 uW with the supplies the other way round, because
CLK, RST_N and TEST then drive gates in the AVDD domain from 0.36 V below
AVDD. The pin table states it.
