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
       The run with the tone through the release is not built yet and stands in
       the open items as release_with_sound.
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
     - None yet. A temporary high-pass corner after release is the likely
       fix.
     - Still open, listed as release_with_sound.
   * - 5
     - The two-sided read reports zero skew when the dead band covers the
       starting code.
     - high
     - To be built into the tester procedure: 100 mVpp tone, PDEL of +15
       and -15, and a validity check on the two codes.
     - Not built yet, listed as tester_procedure.
