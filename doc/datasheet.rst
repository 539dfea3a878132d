=========================================================
powder-lag two-channel time-delay-to-digital converter
=========================================================

1 Description
=============

powder-lag turns the delay between two microphone signals into a signed
8-bit code of 20 us a step, updated at 50 kS/s, on SKY130. Each channel
amplifies its microphone by 20 dB in an AC-coupled capacitive-feedback
preamp and reduces it to its sign in a StrongARM comparator referred to
VCMP, a replica of the preamp's quiescent output. The polarity-coincidence
loop of "An Ultra-Low-Power Polarity-Coincidence Feedback Time-Delay-to-
Digital Converter for Sound-Source Localization" (IEEE JSSC, 2020),
Sections II and III, delays each sign stream in a flip-flop chain and moves
its taps until the two streams coincide. The code is the tap difference.

In test mode both channels take MIC_A and the loop adds the programmed
delay PDEL to chain B, so the code must equal PDEL. Any skew between the
channels reads directly as a code error, which is how a tester checks the
one figure that the IP depends on.

Every figure below names the run that made it and its view: schematic,
extracted (the preamp pair from its drawn layout, capacitance only, with the
other blocks from their schematics) or model (the real-number front-end
model with the loop RTL).

2 Pins
======

The IP has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Direction
     - Description
   * - AVDD, AVSS
     - supply
     - Analog supply, 1.62 to 1.98 V
   * - DVDD, DVSS
     - supply
     - Logic supply, same range as AVDD
   * - MIC_A, MIC_B
     - analog in
     - Microphone signals, 5 to 100 mVpp, 60 to 500 Hz, no DC against AVSS
   * - IREF
     - analog
     - 100 nA drawn out of the pin by the host's reference
   * - CLK
     - in
     - 50 kHz. Comparators decide on the rising edge, the logic samples on
       the falling edge
   * - RST_N
     - in
     - Active low. Clears the loop (CODE reads 0), closes the preamps'
       fast-start switches and holds the preamp inputs at AVSS. Must be
       held low from power-up until at least 1 ms after AVDD, DVDD and
       IREF are up. With RST_N high through power-up the preamp outputs
       stay at a rail for seconds
   * - TEST
     - in
     - Test mode. Channel B takes MIC_A, and PDEL is added to chain B
   * - PDEL[4:0]
     - in
     - Programmed delay, two's complement, -16 to +15 codes
   * - GSEL[1:0]
     - in
     - Loop attenuation G. 00 gives 1, 01 gives 2, 10 and 11 give 4
   * - CODE[7:0]
     - out
     - Delay code, two's complement, positive when MIC_B lags MIC_A.
       Saturates at +127 and -128 (-127 at G = 1)

3 Operating conditions
======================

The figures of Section 4 hold under the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 30 30 30

   * - Condition
     - Range
     - Note
   * - AVDD, DVDD
     - 1.62 to 1.98 V
     - Either order. At ff and 70 C the front end draws 7.10 uW with
       AVDD at 1.98 V and 5.62 uW with AVDD at 1.62 V (crossed-corner run
       of commit 94cd9de, extracted)
   * - Temperature
     - 0 to 70 C
     -
   * - CLK
     - 50 kHz
     - The offset figures of Section 4 were measured with 100 ns edges
   * - RST_N at power-up
     - Low to 1 ms after the supplies and IREF
     - Must be held low from power-up until at least 1 ms after AVDD,
       DVDD and IREF are up. With RST_N high through power-up the preamp
       outputs stay at a rail for seconds
   * - Source impedance
     - 1 kOhm, 10 kOhm from a tester
     -
   * - Reference current
     - 100 nA
     -

4 Results
=========

The following table gives each row of the specification at every corner
that it names, from one run of `.ci/run` on a clean clone of commit bd9333c
on 2026-12-21 (view: extracted), except the agreement row, which is from
`signoff sim` of the model bench on the commit that follows it, whose model
takes its high-pass corner from the phase at 60 Hz. The corners are tt
(1.80 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C) and ff_hot
(1.98 V, 70 C). Mismatch rows give the statistic of 30 fixed-seed samples,
and rows with two channels give the worse. Offset is read by a search
over the first eight clock edges after a release of RST_N. The settled
offset, with the low-pass follower's own offset at the output and the
clock running, is larger and is not given.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
   * - Gain at 150 Hz
     - 19 to 21
     - 19.967
     - 19.969
     - 19.973
     - 19.967
     - dB
   * - Skew, abs(mean) + 3 sigma
     - 10
     - 0.15
     - 0.18
     - 0.24
     - 0.39
     - us
   * - Offset sigma, channel A
     - 1
     - 0.22
     - 0.24
     - 0.23
     - 0.24
     - mV
   * - Offset sigma, channel B
     - 1
     - 0.26
     - 0.28
     - 0.25
     - 0.24
     - mV
   * - Input noise, 60 to 500 Hz
     - 20
     - 13.29
     - 13.35
     - 13.05
     - not stated
     - uVrms
   * - Phase margin
     - 60 min
     - 76.6
     - 77.9
     - 76.8
     - 74.7
     - deg
   * - Start-up
     - 10
     - 0.28
     - 0.34
     - 0.26
     - 1.04
     - ms
   * - Analog supply power
     - 12
     - 6.15
     - not stated
     - not stated
     - not stated
     - uW
   * - Net update in 5 ms, D = +400 us, G = 1
     - 1 min
     - +16
     - +16
     - +16
     - +16
     - LSB/4
   * - Test mode lock, PDEL = +10, G = 1
     - 1
     - 0.016
     - not stated
     - not stated
     - not stated
     - code
   * - Model phase delay against the transistors
     - 3
     - 0.54
     - 0.55
     - 0.74
     - 0.93
     - us
   * - Output against VCMP
     - 2
     - 0.19
     - 0.31
     - 0.26
     - 0.54
     - mV

The noise row is stated at tt and the slow corners, power and lock at tt
only. The project's own rows are listed in Section 3 of the README, all met.
Start-up at ff_hot reads the release of RST_N at 1 ms, because the outputs
are already settled in reset. The model rows are in Section 5.

5 Model
=======

The model (`model/front_end.sv`) is a real-number SystemVerilog description
of the front end that drives the unchanged loop RTL. Each channel is an
inverting preamp with a first-order high-pass and a first-order low-pass
corner, scaled to the gain at 150 Hz, an input-referred offset and an input
noise sequence from a fixed seed, sized to the .noise figure over 60 to
500 Hz. A comparator samples each channel on the rising clock edge and
holds its decision to the next one. The model bench
(`model/model_bench.py`) measures every parameter on the transistors at
the corner (AC and .noise, extracted pair) and then runs the model with the
loop in Icarus. The channels' offsets are set apart by one sigma of their
difference, taken from the offset rows of the sign-off run of commit
e77b495 (0.49 mV at tt, ss_cold and ss_hot, 0.56 mV at ff_hot).

The preamp's DC loop holds a low-pass, so its response falls below the 3 dB
corner faster than a first-order high-pass and leads the band far less
than one of the same corner would. The model's high-pass corner is
therefore the one that gives the transistors' phase at 60 Hz with the
measured low-pass corner (0.13 Hz at ff_hot, against a 3 dB corner of
0.47 Hz; `signoff sim` of the model bench after commit bd9333c). With the
3 dB corner the model led the transistors by 3.38 us at 150 Hz at ff_hot.
The figures of the table below and of Sections 6 and 9 come from the
earlier preamp and were not run again.

The following table gives the model rows at every corner, from the
sign-off run of commit c9cffff (view: model, with parameters from the
extracted pair). Test mode runs a 150 Hz tone with
PDEL = +10 at G = 4, and tracking runs 60 to 200 Hz noise at D = 0 at G = 4.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
   * - testmode: code error, 100 mVpp
     - 1
     - 0
     - 0
     - 0
     - 0
     - code
   * - Code error at 20 mVpp (not bound)
     -
     - 2
     - 2
     - 2
     - 2
     - code
   * - Code error at G = 1, 100 and 20 mVpp (not bound)
     -
     - 0.53, 0.49
     - 0.53, 0.49
     - 0.48, 0.49
     - 0.42, 0.49
     - code
   * - agreement: phase delay at 150 Hz, model against transistors
     - 3
     - 0.76
     - 0.68
     - 0.84
     - 0.94
     - us
   * - Transistors' phase delay at 150 Hz, channel A
     -
     - 1.85
     - 2.49
     - -2.47
     - -10.24
     - us
   * - tracking (stretch): RMS code error, 20 and 5 mVpp
     - 0.5
     - 0
     - 0
     - 0
     - 0
     - code

The model's phase delay is 0.7 to 0.9 us shorter than the transistors',
because one low-pass pole at the measured upper corner (87 to 119 kHz)
stands for the preamp's several poles. The negative delays at 70 C are the
lead of the high-pass corner, 0.7 and 1.75 Hz there. The offset band of
Section 6 holds the code at D = 0. The comparators' own noise is not in the
model, because ngspice's devices are silent in transient and .noise cannot
see a clocked latch.


6 Code accuracy
===============

The loop's accumulator restarts at -2 in reset, where CODE reads 0 at every
G. The code's error against the delay depends on G. The following table
gives the settled mean code against D from `make records` (model with the
tt parameters of Section 5, 150 Hz tone at 100 mVpp, D swept from 0 to +127
and from 0 to -127 codes without reset, 2,000 samples to settle and 4,000
averaged at each code).

.. list-table::
   :header-rows: 1
   :widths: 20 30 30

   * - G
     - Worst INL (mean code less D)
     - Worst DNL
   * - 1
     - +0.50 code at odd D, +0.34 at even D
     - -0.33 code
   * - 2
     - -0.17 code
     - -0.17 code
   * - 4
     - 0.00 code
     - 0.00 code

At G = 1 the code toggles between D and D + 1, so its mean reads half a
code high at odd D and a third of a code high at even D with this tone. In
test mode an even PDEL reads within 0.01 code at G = 1 (logic bench), so the
tone's normal-mode error is the larger. At G = 2 and 4 the mean is D within
0.002 code except at the clamped end. The tester reads at G = 4.

With a tone, an offset difference dV between the channels moves their
rising and falling sign edges apart by dV / (2 pi f A), where A is the
tone's amplitude at the input, and the loop rests anywhere inside that
band. The following table gives the half-width of the band at 150 Hz for
the offset difference of one sigma at tt (0.49 mV, Section 5).

.. list-table::
   :header-rows: 1
   :widths: 30 30 30

   * - Tone level
     - Half-width (us)
     - Half-width (codes)
   * - 5 mVpp
     - 208
     - 10.4
   * - 20 mVpp
     - 52
     - 2.6
   * - 100 mVpp
     - 10.4
     - 0.52

The model's test-mode runs agree: at 20 mVpp the code rested 2 codes off
PDEL at every corner, and at 100 mVpp on PDEL (Section 5). With
band-limited noise the code stops inside a band as well, narrower than a
tone's of the same level (last table of this section).

The following table gives the RMS code error against D with 60 to 200 Hz
band-limited noise in normal mode at G = 4, from `make records` (model, tt
parameters, offsets apart by one sigma, each run from reset, 5 s to settle
and 0.5 s read). The peak-to-peak level is six times the noise's RMS.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Level
     - D = -100
     - D = -50
     - D = 0
     - D = +50
     - D = +100
   * - 5 mVpp
     - 5
     - 5
     - 0
     - 5
     - 5
   * - 20 mVpp
     - 1
     - 1
     - 0
     - 1
     - 1
   * - 100 mVpp
     - 0
     - 0
     - 0
     - 0
     - 0

Each error is a whole number of codes because the code held one value over
the read: away from D = 0 it sat 5 codes from D at 5 mVpp and 1 code from
D at 20 mVpp. The stretch row judges D = 0 only.

7 Logic and area
================

The loop logic (`rtl/pcc_loop.sv`) went through the stock OpenROAD flow on
sky130hd (`flow/run_flow.py`, slow corner ss 100 C 1.60 V and fast corner
ff -40 C 1.95 V, 5% derate, 20 us clock). The following table gives its
figures from the sign-off run of commit c9cffff.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Figure
     - Value
   * - Routing and antenna violations
     - 0
   * - Worst slack, slow corner (hold)
     - 0.48 ns
   * - Worst slack, fast corner (hold)
     - 0.10 ns
   * - Standard cells, placed and routed
     - about 1,500, 15,405 um2 of cells at 39% utilization
   * - Die
     - 220 by 220 um
   * - Run time
     - 421 s on four threads, 976 CPU seconds

Setup slack is thousands of nanoseconds at both corners, because the logic
runs at 50 kHz. The drawn preamp pair measures 1053.5 by 178.0 um
(187,500 um2). The bias, comparators and test multiplexer are not drawn.
Both areas are reported, not bound.

The loop's own bench (`tests/logic`, Icarus) checks every PDEL from -16 to
+15 at each G in test mode, normal-mode delays, both ends of the code range
with value and sign at each G, GSEL and RST_N changed mid-run and CODE in
reset. It counted 0 failures, and the reset test counted 0 unknown output
bits (sign-off run of commit c9cffff).

8 Curves
========

The curves below were drawn by `make plots` (`tools/plots.py`). The preamp
response comes from the gain bench at tt and the code settling from the
lock bench at tt, both `signoff sim` on the extracted pair of the working
tree of 2026-12-20. The skew histogram comes from the skew samples of the
sign-off run of commit e77b495, and the code transfer from `make records`.

.. image:: response_tt.png

.. image:: lock_tt.png

.. image:: skew_histogram.png

.. image:: code_transfer.png

.. image:: preamp_pair_layout.png

9 Test-mode procedure
=====================

A tester reads the skew between the channels in test mode, where both
channels take MIC_A through the tester pin's 10 kOhm. The procedure, which
`make tester` runs on the model (`model/tester.sv`, `tools/tester.py`), is:

1. Set TEST = 1 and GSEL = 10 (G = 4), and drive MIC_A with 60 to 200 Hz
   band-limited noise of about 100 mVpp (17 mVrms).
2. Set PDEL = +10, pulse RST_N, let the loop settle for 8,192 samples
   (164 ms), and average CODE over the next 16,384 samples (328 ms).
3. Repeat with PDEL = -10.
4. The skew is half the sum of the two mean codes, times 20 us. The read is
   rejected unless each mean lies within 3 codes of its PDEL.

The following table gives the reads of `make tester` on the working tree
of 2026-12-20 (view: model, tt parameters of Section 5), with channel B
lagging by a known skew and the channels' offsets apart by one sigma of
their difference (0.49 mV), in each order.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 14 14

   * - Known skew (us)
     - Offset of A (mV)
     - Mean at +10
     - Mean at -10
     - Read (us)
     - Verdict
   * - 0
     - +0.245
     - 10.000
     - -10.000
     - 0.0
     - accepted
   * - 0
     - -0.245
     - 10.000
     - -10.000
     - 0.0
     - accepted
   * - 5
     - +0.245
     - 10.000
     - -10.000
     - 0.0
     - accepted
   * - 5
     - -0.245
     - 10.000
     - -10.000
     - 0.0
     - accepted
   * - 10
     - +0.245
     - 11.000
     - -9.000
     - 20.0
     - accepted
   * - 10
     - -0.245
     - 10.237
     - -9.208
     - 10.3
     - accepted
   * - 15
     - +0.245
     - 11.000
     - -9.000
     - 20.0
     - accepted
   * - 15
     - -0.245
     - 11.000
     - -9.000
     - 20.0
     - accepted

The read resolves the skew only to about 10 us, the size of the skew
limit. In the model the code held one value through the whole average at
every known skew but one, so each mean lay a whole code from PDEL: skews
of 0 and 5 us read 0 us, and skews of 10 and 15 us read 20 us, except one
read of 10.3 us at 10 us. The model has no comparator noise, which would
dither the code and may make the mean finer on silicon. A tone read is a
whole code as well and adds the offset dead band of Section 6.

10 Known limitations
====================

The following behaviour was seen in the runs named and is not mended.

- A loud tone that starts after a quiet spell moves the output's mean for
  about a second, because LP slews after the tone's first half cycles and
  the DC loop follows it at the high-pass rate. With 100 mVpp at 60 Hz
  the mean read 4.5 mV from VCMP after 0.5 s at ff_hot (sustained bench,
  extracted; `.ci/run` on commit bd9333c).
- The residue of the DC loop under a loud tone is a fraction of the tone's
  amplitude set by the asymmetry of the low-pass follower's two saturated
  currents, so it varies with mismatch. Four mismatch samples at ff_hot gave
  up to 8.9 mV after 0.5 s, static offsets included (`signoff sim` of the
  sustained bench on the schematic of an earlier state of the drawn circuit,
  with the same low-pass devices; not run on the extracted pair).
- The high-pass corner reaches 0.47 Hz at ff_hot, close to the plan's
  0.5 Hz, because the junctions of SUM and FOL to the pseudo-resistor's
  p-well conduct at 70 C, and 0.68 Hz at sf, 1.62 V and 70 C, above it
  (crossed-corner run of commit 94cd9de, extracted).
- A DC level on a MIC pin against AVSS is not removed during reset and is
  then left to the pseudo-resistor, whose time constant is seconds.
- At G = 1 an odd delay reads half a code high, because the code toggles
  between D and D + 1. The tester therefore reads at G = 4.
- The lock row is simulated at tt only, because its run is the longest of
  the sign-off. The update row covers every corner.

11 Comparison
=============

The following table compares the IP with the prototype of Table I of "An
Ultra-Low-Power Polarity-Coincidence Feedback Time-Delay-to-Digital
Converter for Sound-Source Localization" (IEEE JSSC, 2020). The prototype
has no on-chip preamplifier, so its figures count the loop and its
comparators only.

.. list-table::
   :header-rows: 1
   :widths: 30 30 30

   * - Figure
     - Prototype (Table I)
     - powder-lag
   * - Technology
     - 180 nm CMOS, measured
     - SKY130, simulated
   * - Sampling frequency
     - 50 kS/s
     - 50 kS/s
   * - Interface with the microphones
     - Comparators
     - 20 dB preamps and comparators
   * - Memory per delay estimate
     - 257 flip-flops, one 10-bit register
     - 305 flip-flops in the chains, one 10-bit accumulator
   * - Arithmetic per delay estimate
     - 2 XORs, 4 adders, 1 arithmetic shifter
     - 2 XNOR mixers, 1 adder, 1 arithmetic shifter
   * - Range
     - -2.52 to +2.52 ms
     - -2.56 to +2.54 ms (codes -128 to +127)
   * - Step (T_LSB)
     - 20 us
     - 20 us
   * - Delay channels
     - 3
     - 1
   * - Total power
     - 78.2 nW
     - 6.05 uW analog at tt (preamps, bias, comparators), and 4.3 to
       12.7 uW for the loop logic in the flow's power report (fast and
       slow corner, the flow's default switching activity)
