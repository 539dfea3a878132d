=======================================
powder-lag design review and its tests
=======================================

1 Scope
=======

The plan of powder-lag was reviewed twice before and during the first
transistor design. The first review found nine faults, each with a failing
case worked through the plan, and the plan was fixed before design began.
The second review added five cases from a reading of the plan and the
specification. A third review read and simulated the first whole circuit,
and Section 4 keeps its cases. This table keeps, for each, the failing case, its severity,
the fix or the reason for none, and the run of this project that covers it
with its result. The results of Sections 2 and 3 come from the whole
sign-off run of `signoff/powder_lag.toml` on a clean clone of commit
fa2329d on 2026-12-20, on the schematics at the four corners. Those of
Section 4 come from the run that Section 3 of the README reports, with the
preamp pair extracted from its layout, unless a row names another run.

2 First review
==============

The following table lists the nine faults of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - pfet_01v8 needs about 1.05 V of Vsg at 0.25 uA at ss 0 C. With VREF
       at 0.70 to 0.85 V the tail falls into triode at ss_cold, 1.62 V, and
       the OTA current drops tenfold.
     - high
     - VREF from a replica, referred to AVSS, about 0.33 V at tt. Single tail
       device. Input pair of W/L 40, which needs less Vsg. DC feedback
       through an NMOS follower, comparators referred to VCMP.
     - gain.sp prints each tail's Vsd at every corner. At ss_cold, 1.62 V,
       each tail kept 318 mV of Vsd and the gain was 19.98 dB. The skew row
       was met at ss_cold (0.31 us).
   * - 2
     - ngspice's default gmin of 1 pS across every junction shunts the
       pseudo-resistor and raises the high-pass corner to a few hertz.
     - high
     - gmin and abstol of 1e-15 in every deck, set once for all benches in
       the sign-off configuration.
     - gain.sp sweeps from 0.1 mHz and prints the high-pass corner and
       out - VCMP at every corner. The high-pass corner
       was 0.0019 Hz at ss_cold to 0.48 Hz at ff_hot, under the 0.5 Hz target.
   * - 3
     - A pseudo-resistor n-well at AVDD floats the summing node up about
       1 V, and a plain NMOS switch pulls it down 0.12 to 0.19 V.
     - high
     - No reverse-biased junction on the summing node. The pseudo-resistor is
       a pfet pair and an nfet pair whose wells follow the higher and the
       lower of its two ends. The fast-start switch is an nfet in the p-well
       of the nfet pair.
     - gain.sp prints out - VCMP of each channel at every corner; offset rows
       at ss_hot and ff_hot. out - VCMP was
       -1.60 to +1.68 mV over the corners (row output_dc, limit 2 mV). Offset
       sigma was 0.39 to 0.42 mV at ss_hot and ff_hot.
   * - 4
     - RST_N released while a tone runs leaves each channel with the offset
       its input had at that instant.
     - high
     - RST_N is released with the inputs quiet, and every bench starts its
       tones at the release.
     - update.sp and lock.sp start their tones at the release. Both were met at
       every corner they run at (update +12 quarter codes, lock 0.016 code).
       The release with a tone running is mended by the input hold and
       covered by release.sp (Section 4, case 10).
   * - 5
     - An offset difference between the channels gives a dead band of
       +-dVos / (2 pi f A) around the true delay, so a one-sided test-mode
       read measures the offset difference, not the skew.
     - high
     - Two-sided test-mode read on the model.
     - Not built yet (tester_procedure in the open items).
   * - 6
     - 400 Hz divides the clock, so every crossing falls at one point between
       samples and a small skew reads 1.5 codes off.
     - medium
     - Lock tone of 397 Hz, settled code taken as the mean of the last 5 ms.
     - lock.sp at tt. Mean code 10.016, error 0.016 code.
   * - 7
     - Rounding acc/4 + 1/2 reads odd programmed delays half a code high and
       loads code 1 at reset.
     - medium
     - Rounding by G, (acc + 2) >>> 2 at G = 2 and 4, (acc >>> 2) + 1 at
       G = 1.
     - Implemented in the loop logic. The logic bench that checks every
       PDEL at each G is not built yet (logic_bench_and_flow).
   * - 8
     - A VREF filter with its corner in the audio band settles too slowly,
       and both outputs start at a rail.
     - high
     - No filter on VREF or VCMP. Replica devices large enough for their
       noise.
     - startup.sp at every corner; noise.sp prints the noise of VREF and
       VCMP. Settled in 0.10 to
       0.16 ms. VREF and VCMP carried 4.3 to 5.0 and 9.6 to 11.1 uVrms.
   * - 9
     - A 20 ms lock run would take about 80 CPU minutes.
     - medium
     - lock.sp runs 15 ms.
     - CI prints its wall time. The whole CI run took
       2054 s on 8 cores and a repeat 1879 s, over the 30 minute aim. The
       120 runs of the offset rows at reltol 1e-4 take most of it.

3 Second review
===============

The following table lists the five cases of the second review and what was
found when each was simulated or built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - With VREF a fixed step under AVDD, a 50 mV drop of AVDD moves the
       preamp outputs 0.5 V from VCMP through the non-inverting gain of 11,
       and supply ripple reads as a common tone. No bench moves the supply.
     - high
     - VREF is generated above AVSS, so the supply reaches the outputs only
       through the OTA's rejection.
     - supply.sp at every corner, rows supply_step and supply_ripple. The
       output moved at most 0.94 mV after the drop (ss_cold) and 0.033 mVpp
       under the ripple (ff_hot). Fixed.
   * - 2
     - A 100 mVpp tone drives the DC feedback asymmetrically, shifts the
       output mean, and a following 5 mVpp tone no longer crosses VCMP.
     - high
     - The pseudo-resistor is symmetric for either polarity, and its wells
       follow the higher and lower of its ends, so no diffusion on the
       summing node is forward-biased.
     - burst.sp at every corner, row burst. The mean
       moved at most 5.4 mV (ff_hot) against a 25 mV swing. Fixed by the
       pseudo-resistor design.
   * - 3
     - The rounded code reaches +128 at positive full scale and reads as
       -128.
     - medium
     - The rounded result is clamped to -128 to +127 before it drives CODE.
     - Implemented in the loop logic. The logic bench check of both limits
       at each G is not built yet (logic_bench_and_flow).
   * - 4
     - RST_N released at a tone's peak leaves a channel dead for the
       high-pass time constant, which is unbounded from above at 0 C.
     - medium
     - Input hold in reset (Section 4, case 10). A temporary high-pass
       corner was built first and rectified loud tones.
     - release.sp at every corner, rows release_settle and release_delay
       (Section 4, case 10).
   * - 5
     - The two-sided read reports zero skew when the dead band covers the
       starting code.
     - high
     - To be built into the tester procedure: 100 mVpp tone, PDEL of +15
       and -15, and a validity check on the two codes.
     - Not built yet, listed as tester_procedure.

4 Review of the first whole circuit
===================================

The first whole circuit was read and simulated outside CI at tt, ss_cold,
ff_hot and four crossed corners. The following table lists its cases with
the mend made for each and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 10
     - RST_N released at the positive peak of a 150 Hz, 20 mVpp tone. Each
       output keeps the tone's peak as its zero and stops crossing VCMP for
       the high-pass time constant, 15 s at tt and about 230 s at ss_cold.
     - high
     - Input hold. While RST_N is low each preamp input is cut from its pin
       and clamped to AVSS, so the fast-start switch stores the level of a
       quiet input. The inputs reconnect a few nanoseconds after the switch
       opens. A swept fast-start switch was built first and failed (see the
       design failure notes): a subthreshold switch carries the whole output
       swing and rectifies a loud tone.
     - release.sp at every corner, rows release_settle and release_delay
       (limit 100 ms): 0 ms and 1.62 to 1.66 ms at every corner, against a
       run released with quiet inputs. Before the mend the same bench read
       the channel still 0.451 V off at the end of its record.
   * - 11
     - The pseudo-resistor's n-well (MID) and the nfet pair's p-well (MIDN,
       in a deep n-well on FOL) float, and none of their junctions was
       simulated. With an estimated n-well junction OUT - VCMP moved to
       +2.9 mV at ff_hot.
     - high
     - Every well junction is simulated at its drawn area through well ports
       of the pair (extraction leaves them out). On FOL, the p-well to deep
       n-well junction was a negative conductance that outgrew the
       pseudo-resistor at 70 C and put the outputs at a rail, so the deep
       n-wells moved to VREF. The nfet pair went to W/L = 1/4 to carry the
       n-well's leakage. gmin went to 1e-18, because 1e-15 across the well
       junctions alone leaked 0.4 fA at ss_cold.
     - gain.sp at every corner on the extracted pair with the junctions in,
       row output_dc (limit 2 mV): -0.17 to +0.86 mV, worst at ss_hot.
       The high-pass corner was 0.07 Hz at tt and 0.72 Hz at ss_hot on the
       extracted pair (`signoff sim` of gain.sp) and 1.55 Hz at ff_hot on
       the schematic, above the plan's target of 0.5 Hz. The design
       failure note on well junctions gives the runs that found the
       faults.
   * - 12
     - The follower's drain is level-shifted from AVDD while the replica's
       is VCMP, so OUT - VCMP follows the supply (1.48 mV at ss and 1.62 V).
     - medium
     - The follower's drain is on OUT, fed by a cascoded bias unit, as the
       replica's drain is on VCMP, so both see the same Vds at every supply.
       The OTA takes up only the mismatch of feed and sink.
     - output_dc at every corner (above), and at the crossed corners
       (`make crossed`, schematic): at most 1.63 mV, at fs, 1.62 V, 70 C.
   * - 13
     - The offset reading took a flip on the first descent after the release
       as the falling trip point when the trip lay below about -1.2 mV.
     - medium
     - Rising trips are read on the rising ramp only and falling trips on
       the falling ramp only, and the ramp starts after the release of
       RST_N with the clock stopped until then.
     - Known-answer test with trips of -2.0 and -2.4 mV, which the old
       reading read as -1.9 mV. The ramp was later replaced by a
       successive-approximation search (row 18), which has no first
       descent, and its known-answer tests (trips of +1.3 and -2.1 mV in
       both channel orders, a trip outside the search's range, a search
       that moves against its decisions, a short record) replaced the
       ramp's in tests/test_measure.py. Rows offset_a and offset_b: see
       Section 3 of the README.
   * - 14
     - The channels' trip points differ, so each sign edge of a tone is
       delayed by a dead band that the skew and offset rows average away.
     - medium
     - The offset bench prints offset_difference_mv, the trip of channel A
       minus that of channel B, for every sample. The model and the tester
       procedure use it.
     - Printed by every offset run. The sign-off run keeps them in its run
       folders, and no row or document reads them yet.
   * - 15
     - Each comparator trips about 10.7 mV off at its own inputs, because
       its decision kicks the preamp output far more than VCMP. That is
       -0.70 mV input-referred, alike in both channels.
     - medium
     - Kept. The shift is common to both channels, so it cancels in the loop
       and in the skew. Balancing it would give VCMP, which both channels
       share, the preamp output's impedance, so each channel's kick would
       move the other's reference. The reason stands in the comparator's
       netlist.
     - Offset bench, nominal sample: -0.18 mV in each channel at tt on the
       extracted pair (`signoff sim` of offset.sp, no mismatch, started
       from the released operating point, before the reset hold was put
       back).
   * - 16
     - With AVDD at 1.98 V and DVDD at 1.62 V, AVDD drew 1.8 uA more at
       ff_hot, because gates on AVDD are driven from DVDD levels.
     - medium
     - The pfets driven from DVDD levels were made long (reset driver
       0.42/2, clock buffer 0.42/2, test enable 0.42/1), and the pin table
       states what is left.
     - Power bench at ff, 70 C, `make crossed`, schematic: 6.58 uW with
       AVDD high and DVDD low against 5.21 uW the other way, where the first
       circuit drew 10.17 uW. On the extracted pair (commit a81a587) 6.99
       against 5.54 uW.
   * - 17
     - Comments disagreed with the operating point: the start-up copy, the
       OTA tail ratio, the cascode level, the test multiplexer's pfets and
       the comparator's precharge length.
     - low
     - Each comment now states the operating point (XMSP 10 to 20 nA, XMT
       4.4 to 4.7 times the master, mirror drains 0.11 to 0.16 V).
     - Operating points at tt and ff_hot of the schematic, read once.
   * - 18
     - CI took 34 to 40 minutes on 8 cores, and 30 to 34 minutes with the
       extracted pair.
     - high
     - Every transient uses ngspice's KLU solver (1.6 to 1.8 times faster
       than the default on the offset and skew decks, same figures). The
       offset bench searches each trip point by successive approximation
       over eight clock edges (was a ramp over 31 edges, resolution 0.47 mV,
       now 16 uV). Start-up runs 2.5 ms (was 12), lock 14.1 ms (was 15.1),
       skew keeps its 7.6 ms with a 10 us step limit. The two
       configurations are signed off side by side. Every deck prints its
       CPU time and `make test` prints the table.
     - `.ci/run` on a clean clone of commit 216a7ef: 1040 s on 8 cores,
       5,125 CPU seconds in the benches (11,470 in the run of commit
       d2da305). The sample runs of skew and offset ended after 385 s, and
       the lock run, which the sign-off tool starts after them, took 515 s.
       The extracted pair's 114 fingers against its schematic's 50 devices
       cost nothing measurable: the tt offset deck of that time (ramp,
       default solver) took 24.4 s extracted and 25.5 s on the schematic.
       Every clock edge costs about 150 time steps in the latches.
   * - 19
     - The update row read -20 quarter codes at ss_cold and +4 at ff_hot on
       the extracted pair. About 30 ns into a 100 ns clock edge ngspice
       retried a rejected step from a solution with both latches of a
       comparator flipped, and kept it, because those nodes hold less
       charge than chgtol. The loop registered the flipped signs as CLK
       fell.
     - high
     - The clocked benches draw each 100 ns edge as ten straight pieces,
       so the simulator places a point every 10 ns along it. The update
       and lock benches, which have no mismatch, use 10 ns edges, which
       give the same figures at half the CPU time. The design failure note
       on latch flips gives the settings tried.
     - update.sp, `signoff sim` at every corner on the extracted pair: +12
       quarter codes at tt, ss_cold, ss_hot and ff_hot with either clock.
       Offset samples 1 to 6 at tt read as with plain edges to within
       0.01 mV.
   * - 20
     - CODE read +1 in reset at G = 1, because (acc >>> 2) + 1 of acc = 0
       is 1, while the pin table and the update row preload the code to 0.
     - medium
     - acc restarts at -2 (ACC_INIT in the loop RTL), where both roundings
       give 0. The settled codes do not move, because the rounding is
       unchanged.
     - Logic bench (tests/logic): CODE 0 and acc -2 in reset at every
       GSEL, and after RST_N asserted mid-run, 0 failures. Lock bench at tt
       on the extracted pair (`signoff sim`): the code reaches 10 at
       8.5 ms, before the 5 ms window that ends at 14.1 ms, and reads
       0.016 code off 10, as before. Update bench at tt: +16 quarter codes
       (acc from -2 to +14).
   * - 21
     - At G = 1 an odd delay reads half a code high in every mode, because
       the code toggles between D and D + 1.
     - medium
     - Kept in the loop, whose G = 1 rounding holds even delays to 0.02
       code. The tester reads at G = 4, and the datasheet gives the code's
       error against the delay at each G.
     - Logic bench, test mode at every PDEL: at G = 1 even PDEL read
       PDEL + 0.006 and odd PDEL PDEL + 0.5, at G = 2 and 4 exactly PDEL.
   * - 22
     - The test-mode benches fed MIC_A through 1 kOhm, not through the
       tester pin's 10 kOhm.
     - low
     - The lock bench feeds MIC_A through 10 kOhm. The model takes the
       pin voltage and has no input impedance of its own.
     - Lock bench at tt, extracted: 0.016 code (above).
   * - 23
     - The preamp response plot started at 100 Hz and hid the high-pass
       corner.
     - low
     - The gain bench writes its AC table from 0.1 mHz, and `make plots`
       draws gain and phase from 1 mHz.
     - doc/response_tt.png, from the gain bench at tt on the extracted
       pair.

The sign-off run of Section 3 of the README (commit 216a7ef) printed the
following CPU time per bench, summed over its runs.

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 14

   * - Bench
     - Runs
     - CPU (s)
     - Longest run (s)
   * - offset
     - 120
     - 2089
     - 29.1
   * - update
     - 4
     - 873
     - 249
   * - skew
     - 120
     - 661
     - 13.9
   * - lock
     - 1
     - 515
     - 515
   * - release
     - 4
     - 297
     - 86.7
   * - startup
     - 4
     - 257
     - 74.1
   * - burst
     - 4
     - 175
     - 48.8
   * - every other bench, both configurations
     - 24
     - 257
     - 56.2


5 Review of the signed-off design
=================================

With every row of the specification met on the extracted pair of commit
9b79cd5, the design was read and simulated again outside CI, on cases that
no row covered, on the layout and its extracted netlist, and on the loop and
the tester's read on the model. The following table lists the findings that
concern the preamp, its layout and the first command, with the mend and the
run that now covers each. The offset trim and the fine read of the same
review (its cases on the offset difference, the tester's whole-code read, the
clock edge, the model's typed-in offsets and CI time) are not built yet.
Results are from the sign-off run of `.ci/run` on a clean clone of commit
bd9333c (extracted pair) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 25
     - 100 mVpp at 500 Hz on one input and 60 Hz on the other from a quiet
       release. FOL clipped at AVSS on the lower half of the 1 Vpp output
       and the output means walked: +155 mV at ff_hot and +24 mV at tt after
       0.5 s (extracted pair of 9b79cd5).
     - high
     - A slew-limited transconductance follower drives the follower's gate,
       so FOL moves by millivolts. Follower drain on VFD, a copy of VCMP.
       nfet pseudo-resistor alone, in one diffusion strip with the switch
       and its dummy (design failure note on the rectifying DC feedback).
     - sustained.sp at every corner, row sustained_shift: 4.49 mV at ff_hot, 1.24 mV at tt (limit 5 mV)
   * - 26
     - 60 Hz skew from a high-pass corner of 1.76 Hz at ff_hot: 8.80 us by
       AC, 7.51 us by transient (30 samples).
     - medium
     - High-pass corner under 0.5 Hz at every corner: 0.47 Hz at ff_hot, 0.24 Hz at ss_hot, 0.027 Hz at tt, 0.0032 Hz at ss_cold (gain bench). At the crossed corner sf, 1.62 V, 70 C it is 0.68 Hz, still above the target (`make crossed` on 94cd9de).
     - band.sp, rows skew_60 and skew_500 (30 samples at every corner):
       skew_60 6.51 us at ff_hot, 3.70 us at ss_hot, skew_500 0.18 us;
       `make band-check` was not run on this pair
   * - 29
     - 5 mVpp at 150 Hz beside 100 mVpp at 60 Hz on the other channel moved
       the quiet channel's mean delay by 0.9 us at ff_hot and single rise
       and fall pairs by up to 21 us.
     - medium
     - With the new DC feedback the path was the follower's drain. With the
       drain on VCMP, the current that charges FOL's capacitance reached
       VREF through the replica, the non-inverting input of both OTAs. The
       drain is now on VFD, held by a stack of its own that feeds nothing
       else.
     - crosstalk.sp at every corner, both directions, row crosstalk_delay:
       0.0009 us worst (limit 1 us); single pairs moved at most 0.15 us in a
       targeted run of the same circuit
   * - 30
     - Channel A's gain 0.30% above B's on the extracted pair, from routing
       that was not mirrored and drivers beside channel A.
     - medium
     - Pair redrawn mirrored about the array's axis, one channel a capacitor
       row with its straps on its own side, drivers on the axis, dummies at
       the ends of matched groups.
     - pair.sp, row pair_gain_match (tt): -0.00012 dB (limit 0.01 dB)
   * - 31
     - A swap of one INA and one INB unit passed every check, and the well
       areas were checked only against the script's own rectangles.
     - medium
     - Layout tests read the GDS with KLayout: common centroid of the four
       unit roles, and each well's area and perimeter against the junction
       netlist.
     - tests/test_layout.py in `make test`: both pass on the drawn pair and
       fail on their planted copies
   * - 32
     - `make demo` stopped on a fresh clone for want of the GDS, and ran
       10 min 52 s without output.
     - high
     - The demo builds what it needs, states its run time and runs a 10 ms
       deck that prints the code every millisecond.
     - make demo on a fresh clone: 9 min 40 s, code 10 from 8.1 ms, mean
       10.02 over the last millisecond (tt, extracted, commit a077d8a)
   * - 38
     - The fast-start switch's release step, about 9 mV at the output at tt,
       is stored by a trim and then decays at each channel's own rate.
     - medium
     - Dummy of half the switch's channel on SUM driven in antiphase.
     - release.sp, quiet release, row release_step: 0.83 mV at ff_hot, 0.52 mV at tt (limit 1 mV)


6 Review of the documents
=========================

The following table lists a finding on the README, the datasheet and the
crossed-corner record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - D1
     - Documents left out RST_N low at power-up and the conditions of the
       offset and tracking figures, and kept an edge-rate limit and a
       supply-order cause not reproduced.
     - medium
     - Conditions added and both claims withdrawn.
     - None, documents only.
