# powder-lag

powder-lag is a two-channel polarity-coincidence time-delay-to-digital converter for SKY130. It amplifies two microphone signals by 20 dB, reduces each to its sign in a latched comparator, and turns the delay between the two sign streams into a signed 8-bit code of 20 us a step, updated at 50 kS/s. The loop is the polarity-coincidence loop of "An Ultra-Low-Power Polarity-Coincidence Feedback Time-Delay-to-Digital Converter for Sound-Source Localization" (IEEE JSSC, 2020), Sections II and III. It lets an always-on microcontroller find the side of an approaching vehicle without waking its core.

With one signal on both channels the code equals the programmed delay, so any skew between the channels reads directly as a code error in test mode.

## 1 Block diagram

```
         TEST
MIC_A ──┬──[TG dummy]────────────► preamp A ──► comparator A ──┐ SIGN_A
        └──[TG test]──┐            │  ▲ VREF       ▲ VCMP, CLK↑  │
MIC_B ─────[TG normal]┴──────────► preamp B ──► comparator B ──┤ SIGN_B
                                   │  ▲                          ▼
IREF ──► bias ──► VBP VBPC VBN VBNC VREF VCMP    loop logic (CLK↓) ──► CODE[7:0]
                                                   ▲ RST_N TEST PDEL[4:0] GSEL[1:0]
```

VREF is referred to AVSS, so a step or ripple on AVDD does not reach the preamp outputs through their non-inverting gain. Each comparator compares its preamp output with VCMP, a replica of the preamp's quiescent output level.

## 2 Pins

The IP has the following pins. Digital inputs are static except CLK and RST_N.

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | Analog supply, 1.62 to 1.98 V. At ff and 70 C the front end draws 7.10 uW with AVDD at 1.98 V and 5.62 uW with AVDD at 1.62 V (crossed-corner run of commit 94cd9de, extracted pair) |
| DVDD, DVSS | supply | Logic supply, same range as AVDD, in either order against it |
| MIC_A, MIC_B | analog in | Microphone signals, 5 to 100 mVpp, 60 to 500 Hz, 1 kOhm source, no DC against AVSS |
| IREF | analog | 100 nA drawn out of the pin by the host's reference |
| CLK | in | 50 kHz. Comparators decide on the rising edge, the logic samples on the falling edge |
| RST_N | in | Active low. Clears the loop (code preloaded to 0), closes each preamp's fast-start switch, and cuts each preamp input from its pin and holds it at AVSS. Sound on the pins during reset is therefore not stored. Must be held low from power-up until at least 1 ms after AVDD, DVDD and IREF are up. With RST_N high through power-up the preamp outputs stay at a rail for seconds |
| TEST | in | Test mode. Channel B takes MIC_A, and PDEL is added to channel B's chain |
| PDEL[4:0] | in | Programmed delay, two's complement, -16 to +15 codes |
| GSEL[1:0] | in | Loop attenuation G. 00 gives 1, 01 gives 2, 10 and 11 give 4 |
| CODE[7:0] | out | Delay code, two's complement, positive when MIC_B lags MIC_A. Saturates at +127 and -128 (-127 at G = 1) |

## 3 Results

The figures below come from one run of `.ci/run` (`make test`, `signoff run` on `signoff/preamp_pair.toml` and `signoff/powder_lag.toml`) on a clean clone of commit bd9333c on 2026-12-21, with the preamp's new DC feedback. The preamp pair is simulated from its extracted layout (capacitance only) in every row, and the other blocks from their schematics with estimated wire loads. That run ended in SIGNOFF FAIL for both configurations: the model's phase delay missed the agreement row at ff_hot (3.38 us against 3 us), and one planted fault's patch no longer applied to the changed schematic. The commit that follows takes the model's high-pass corner from the transistors' phase at 60 Hz and regenerates the patch, and `signoff sim` of the model bench then read 0.54 to 0.93 us. `.ci/run` on a clean clone of that commit, 94cd9de, then ended in SIGNOFF PASS for both configurations, with `signoff/pending` empty, agreement at 0.54 to 0.93 us and every other figure of the tables below unchanged. The table gives the worst value over the corners that each row names (tt, ss_cold, ss_hot, ff_hot) and, for mismatch rows, over 30 fixed-seed samples at each. Offset is read by a search over the first eight clock edges after a release of RST_N. The settled offset, with the low-pass follower's own offset at the output and the clock running, is larger and is not given.

| Row | Condition | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| gain | Preamp gain at 150 Hz, each channel | 19 to 21 dB | 19.967 to 19.974 dB | ff_hot | extracted |
| noise | Input noise 60 to 500 Hz, .noise estimate | 20 uVrms | 13.35 uVrms | ss_cold | extracted |
| stability | Phase margin of each preamp's loop | 60 deg min | 74.7 deg | ff_hot | extracted |
| skew | Delay mismatch at 150 Hz, 20 mVpp, abs(mean) + 3 sigma | 10 us | 0.39 us | ff_hot | extracted, mismatch |
| offset_a | Input-referred offset sigma, channel A | 1 mV | 0.24 mV | ff_hot | extracted, mismatch |
| offset_b | Input-referred offset sigma, channel B | 1 mV | 0.28 mV | ss_cold | extracted, mismatch |
| startup | Outputs within 20 mV of VCMP after a 10 us supply ramp, RST_N released 1 ms after it | 10 ms | 1.04 ms | ff_hot | extracted |
| power | Analog supply power, tt, 1.8 V, 27 C | 12 uW | 6.15 uW | tt | extracted |
| update | Net update toward D = +400 us in 5 ms, 400 Hz, G = 1 | 1 LSB/4 min | +16 LSB/4 (acc from -2 to +14) | every corner | extracted with co-simulated logic |
| lock | Test mode, 397 Hz, PDEL = +10, G = 1, mean code of the last 5 ms | 1 code | 0.016 code (mean 10.016) | tt | extracted with co-simulated logic |
| testmode | Model, test mode, 150 Hz at 100 mVpp, PDEL = +10, G = 4, settled code against 10 | 1 code | 0 code | every corner | model, parameters from extracted |
| agreement | Model's phase delay at 150 Hz against the transistors' | 3 us | 3.38 us in that run; 0.93 us with the model's corner from the phase at 60 Hz | ff_hot | model against extracted |
| tracking (stretch) | Model, 60 to 200 Hz noise at D = 0, offsets one sigma apart, RMS code error, 20 and 5 mVpp | 0.5 code | 0 code | every corner | model |
| logic_bench | Failed checks of the loop bench around the model | 0 | 0 | | RTL and model |
| logic_reset | Unknown output bits after reset, Icarus | 0 | 0 | | RTL |
| route | Routing and antenna violations, stock OpenROAD flow, sky130hd | 0 | 0 | | layout of the logic |
| slack_slow, slack_fast | Worst setup or hold slack, 5% derate | 0 ns min | 0.48 ns slow, 0.10 ns fast (hold) | | layout of the logic |

The drawn pair has its own rows, on the pair alone with 1 kOhm sources and comparator loads, together with DRC (the kit's KLayout deck and Magic's full rules) and LVS, all of which passed.

| Row | Condition | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| pair_gain | Gain at 150 Hz of each channel of the drawn pair | 19 to 21 dB | 19.967 to 19.974 dB | tt | extracted |
| pair_gain_match | Gain of channel A less channel B's, tt | 0.01 dB | -0.00012 dB | tt | extracted |

The project adds the following rows of its own, for cases that the locked rows cannot show.

| Row | Condition | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| output_dc | Preamp output against VCMP at the operating point | 2 mV | 0.54 mV | ff_hot | extracted |
| supply_step | Output move against VCMP after AVDD drops 50 mV in 10 us | 10 mV | 3.52 mV | ff_hot | extracted |
| supply_ripple | Output against VCMP under 5 mVpp of 100 Hz on AVDD | 5 mVpp | 0.063 mVpp | ff_hot | extracted |
| burst | Output mean against VCMP in a 5 mVpp tone after 100 mVpp | 12.5 mV | 5.39 mV | ff_hot | extracted |
| release_settle | Output mean after a release at a tone's peak, against a release with quiet inputs, within 2.5 mV | 100 ms | 0 ms | every corner | extracted |
| release_delay | Delay of the 150 Hz channel after the same release, within 1 us of the quiet release's | 100 ms | 1.67 ms | ss_cold | extracted |
| release_step | Output move against VCMP at a quiet release | 1 mV | 0.83 mV | ff_hot | extracted |
| sustained_shift | Output mean against VCMP over the last 50 ms of 0.5 s of 100 mVpp at 60 and 500 Hz | 5 mV | 4.49 mV | ff_hot | extracted |
| skew_60 | Channel-to-channel phase delay at 60 Hz, AC, abs(mean) + 3 sigma | 10 us | 6.51 us | ff_hot | extracted, mismatch |
| skew_500 | The same at 500 Hz | 10 us | 0.18 us | ss_cold | extracted, mismatch |
| crosstalk_delay | Shift of a 5 mVpp, 150 Hz channel's mean delay under 100 mVpp at 60 Hz on the other, both ways | 1 us | 0.0009 us | tt | extracted |

The benches print more than they are judged on. In the same run the high-pass corner was 0.0032 Hz at ss_cold, 0.027 Hz at tt, 0.24 Hz at ss_hot and 0.47 Hz at ff_hot, and the closed-loop bandwidth was 79 to 106 kHz. VREF was 0.25 to 0.39 V and VCMP 0.78 to 1.03 V over the corners. VREF and VCMP carried 5.0 and 11.1 uVrms of noise at ss_cold. The CPU table at the end of the run gave 247 CPU minutes in the benches and 42.1 min of wall time for `make test` on 8 cores, and the run of 94cd9de 234 CPU minutes and 43.5 min (a crossed-corner run shared the machine for its first 20 minutes), against budgets of 180 CPU minutes and 28 min, so the budget is not met. The extracted pair now holds 288 transistors against 114, and in every deck that starts from an operating point ngspice now finds it only by gmin stepping, which took about half of a skew run.

The curves below were drawn by `tools/plots.py` from the gain and lock runs at tt of the same `.ci/run` on commit bd9333c. The lock run read a mean code of 10.016 over its last 5 ms. The datasheet, `doc/datasheet.rst`, gathers every figure with its run.

![Preamp closed-loop response at tt](doc/response_tt.png)

![Code settling in test mode at tt](doc/lock_tt.png)

## 4 Design

The analog blocks are hand-written SPICE subcircuits in `spice/`, one block a file, on the PDK's pfet_01v8, nfet_01v8 and cap_mim_m3_1. Each device carries its junction areas and perimeters. The preamp pair is drawn, and every row simulates its extracted netlist (capacitance only). The blocks that are not drawn yet carry estimated wire loads.

| Block | File | Description |
|---|---|---|
| bias | `spice/bias.spice` | Cascoded PMOS mirror from IREF, VREF from a replica referred to AVSS, VCMP from VREF through a replica of the preamp's follower |
| ota | `spice/ota.spice` | Current-mirror OTA, pfet_01v8 input pair, 0.5 uA tail, cascoded output branches |
| preamp | `spice/preamp.spice` | Capacitive-feedback preamp of 20 dB. Its DC feedback runs from OUT through a slew-limited transconductance follower (LP), an NMOS follower and an nfet pseudo-resistor to the summing node. A fast-start switch with a charge dummy completes it |
| preamp_pair | `spice/preamp_pair.spice` | Two preamps, their reset driver and the input hold that cuts each input from its pin in reset, the matched pair that is drawn as one layout |
| preamp_wells | `spice/preamp_wells.spice` | Junctions of the pseudo-resistor p-wells and their deep n-wells at their drawn areas, which extraction leaves out |
| comparator | `spice/comparator.spice` | StrongARM latch with NAND SR latch and output buffer, referred to VCMP |
| testmux | `spice/testmux.spice` | Transmission gates with break-before-make control, a matching dummy on channel A |
| powder_lag | `spice/powder_lag.spice` | Top level of the analog front end |
| pcc_loop | `rtl/pcc_loop.sv` | Polarity-coincidence loop: delay chains, XNOR mixers, accumulator, rounding and saturation |
| pcc_cosim | `rtl/pcc_cosim.sv` | Wrapper that runs the loop in ngspice through d_cosim and Verilator |
| front_end_model | `model/front_end.sv` | Real-number model of the front end for the loop's own benches, the tester's procedure and the long records |

The DC feedback must stay linear while the output swings by 0.5 V, because any element that rectifies a loud tone moves the output's mean away from VCMP and leaves the channel deaf to a quiet one. OUT therefore does not drive the follower directly. A unity-gain transconductance follower with a tail of about 400 pA charges about 40 pF of gate capacitance on LP, so LP carries the mean of OUT and a loud tone slews it by a few tens of millivolts, symmetrically about the tone's mean. The NMOS follower's gate is LP and its drain is on VFD, a copy of VCMP held by a bias stack of its own, so it sees the replica's Vds, and FOL, one follower Vgs below LP, moves by tens of millivolts where it used to clip at AVSS on every loud trough. The pseudo-resistor is one nfet pair in an isolated p-well that follows the lower of SUM and FOL. Its deep n-well sits on VREF, the DC level of both ends, so the p-well junction carries no current at rest. No n-well floats on a signal node. The junctions of the p-well and the deep n-well are simulated in every view through the well ports PWA and PWB of the pair.

The fast-start switch joins SUM to FOL while RST_N is low, and a bypass switch joins LP to OUT. A dummy of half the switch's channel, driven in antiphase by RSTB, takes back the charge that the switch leaves on SUM at the release.

While RST_N is low each preamp input is cut from its pin by an nfet switch and clamped to AVSS, so the fast-start switch stores the level of a quiet input whatever the pins carry. The inputs reconnect a few nanoseconds after the switches open. A DC level on a pin against AVSS is not removed and is then left to the pseudo-resistor, whose time constant is seconds.

### 4.1 Layout

The preamp pair is drawn by `layout/preamp_pair.tcl`, a Magic script that places the kit's device generators and wires them, and `make` writes `build/gds/preamp_pair.gds` from it. The pseudo-resistor, the fast-start switch and its dummy are drawn by the script itself as one n-diffusion strip crossed by their gates, so that SUM and FOL each sit on short diffusions shared by two gates. Their junctions to the p-well set the floor of the high-pass corner at 70 C. The figure below was drawn by `make layout-png` from that GDS.

![Preamp pair layout](doc/preamp_pair_layout.png)

The 66 capacitor units of both channels form one array of 11 by 7 slots in a ring of dummies. Each active row holds the units of one channel. Counting rows upward from the centre row, channel A takes rows -3, 1 and 2 and channel B rows -2, -1 and 3, the middle unit of each row is a feedback unit, and the centre row is dummies. The input and feedback units of each channel therefore share the array's centroid. The plates are mirrored about the array's vertical axis, so a half turn about the centre maps every active unit and strap of one channel onto its counterpart in the other. Each row is strapped from its own channel's side, in metal 2 under the bottom plates and metal 5 over the top plates, so no strap of one channel passes under or over a unit of the other.

Everything outside the array is mirrored about its vertical axis. The reset, input-connect and RSTB drivers are drawn once on that axis between the array and the bus, and both channels take RST, RSTB and CONN from the bus. Each channel's low-pass capacitor is a row of six gate capacitors between its devices and the bus. The two OTAs have their input pairs on one line. Matched devices stand in ABBA rows of separate devices, each in its own guard ring, with a dummy of the same size at either end of each group whose terminals are all on its supply. AVSS alone taps the substrate. The pair measures 1053.5 by 178.0 um (187,500 um2, reported, not bound).

## 5 Verification

Every row of the specification has a bench in `benches/`, a plain ngspice deck. Two configurations are signed off: `signoff/powder_lag.toml` (kind models) for the whole front end and `signoff/preamp_pair.toml` (kind analog) for the drawn pair alone, with its DRC, LVS and gain. The sign-off tool runs the benches at the four corners (tt at 1.80 V and 27 C, ss at 1.62 V and 0 C and 70 C, ff at 1.98 V and 70 C) and with 30 fixed-seed mismatch samples where matching matters. Figures that need more than one ngspice measure are computed by `tools/measure.py` from the tables the decks write, and `tests/test_measure.py` checks every such figure against known answers. `tests/test_layout.py` reads the drawn GDS with KLayout through `tools/layout_check.py`. It checks that the input and feedback units of both channels share one centroid within 0.05 um and that every junction in `spice/preamp_wells.spice` has the area and perimeter of the well drawn on its net within 0.01, and that each check fails on a planted copy (two input units swapped in the layout script, a wrong area in the junction netlist).

| Bench | Rows | Stimulus |
|---|---|---|
| `gain.sp` | gain | AC from 0.1 mHz, both channels, 1 kOhm sources. Also prints the high-pass corner, the bandwidth, out - VCMP and each tail's Vsd |
| `noise.sp` | noise | .noise of out - VCMP, referred to the input, 60 to 500 Hz. Also prints the noise of VREF and VCMP |
| `loop.sp` | stability | Closed-loop AC response, from which the loop gain is derived |
| `skew.sp` | skew | 150 Hz, 20 mVpp on both inputs, started at the release of RST_N |
| `offset.sp` | offset_a, offset_b | RST_N released after 400 us, then a successive-approximation search of each channel's trip point over eight clock edges, steps from 2 mV down to 16 uV, comparators clocked. Also prints the trip difference of the two channels |
| `startup.sp` | startup | 10 us supply ramp, RST_N released 1 ms later, 2.5 ms in all, clock running |
| `power.sp` | power | Whole front end, clock and tone running, 2 ms |
| `update.sp` | update | Whole circuit with the loop in d_cosim, 5 ms, 400 Hz, MIC_B 400 us late, G = 1 |
| `lock.sp` | lock | Whole circuit, test mode, 397 Hz through 10 kOhm, PDEL = +10, G = 1, 14 ms, mean code of the last 5 ms |
| `supply.sp` | supply_step, supply_ripple | 5 mVpp of 100 Hz on AVDD, then a 50 mV drop in 10 us |
| `burst.sp` | burst | Three periods of 100 mVpp at 60 Hz, then 5 mVpp |
| `release.sp` | release_settle, release_delay, release_step | RST_N released at the common peak of tones already running (60 Hz at 100 mVpp with 150 Hz at 20 mVpp, and the reverse), against a run released with quiet inputs; then a quiet release, whose step of each output against VCMP is the mean over 200 us from 300 us after the release less the mean over 200 us before it |
| `sustained.sp` | sustained_shift | 0.5 s of 100 mVpp at 60 Hz on MIC_A and 500 Hz on MIC_B from a quiet release, mean of each output against VCMP over the last 50 ms |
| `band.sp` | skew_60, skew_500 | Phase delay of each channel from its own pin at 60 and 500 Hz, AC at the operating point; `make band-check` runs the three worst samples at ff_hot again as 0.5 s transients at 60 Hz |
| `crosstalk.sp` | crosstalk_delay | 5 mVpp at 150 Hz on one channel and 100 mVpp at 60 Hz on the other, each way, against runs without the loud tone; shift of the quiet channel's mean delay, and the largest shift of a rise and fall pair |
| `pair.sp` | pair_gain | The drawn pair alone at 150 Hz, 1 kOhm sources, biased by the bias block and loaded by the comparators |
| `model/model_bench.py` (command) | testmode, agreement, tracking | At each corner, AC and .noise of the front end on transistors give each channel's gain, corners, phase delay and noise. The real-number model (`model/front_end.sv`) with those parameters and the loop RTL then runs in Icarus: test mode at 150 Hz, PDEL = +10, G = 4, offsets apart by one sigma of their difference; its own 150 Hz phase delay against the transistors'; 60 to 200 Hz noise at D = 0 |
| `tests/logic/run_logic.sh` (command) | logic_bench, logic_reset | Self-checking loop bench around the model in Icarus (every PDEL at every G, normal-mode delays, both ends of the code range, GSEL and RST_N changed mid-run, CODE in reset) and a reset test that counts unknown output bits |

The benches feed signals and clocks through 1 kOhm with real edges and load each block with its next stage. The clock's 100 ns edges are drawn in 20 ns pieces (`benches/clock.spice`), because across a single straight edge ngspice let the latches flip (design failure note on latch flips). Every transient uses the KLU solver and .noise the sparse one, which alone supports it. The whole-circuit benches start their tones at the release of RST_N. ngspice has no periodic noise analysis, so the noise figure is the .noise estimate of the front end held static. Every deck prints its own CPU time, and `make test` prints a table of them after the sign-off runs.

Five planted faults, each a patch in `tests/faults/` that the sign-off tool applies to a copy, check that the benches catch a designer's slip: the bias's VCMP replica tied to AVSS (row output_dc), one of channel A's feedback capacitor units drawn as an input unit (row gain, through the rebuilt layout), an input pair's n-well tied to AVDD in the layout and the pseudo-resistor's body tied to AVSS in the schematic (both LVS, in the pair's configuration), and the loop's two code roundings swapped (row logic_bench).

The crossed corners that the specification's ranges allow (ff at 1.62 V and 70 C, ss at 1.98 V and 0 C, sf and fs at 1.62 V and both temperatures, tt with res and cap high and low, and AVDD and DVDD apart) are run outside CI by `make crossed`, and their figures are in `doc/crossed_corners.rst`.

## 6 Set-up

The project needs the `signoff` command, the sign-off tool of this workplace, together with ngspice 45, Verilator, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make demo    # builds what it needs, then 10 ms of the whole circuit in test mode at tt, printing the code as it settles
make test    # builds the loop library and the pair's GDS, runs the measurement tests and signoff run on both configurations, prints signoff/pending and the time of every bench
```

`make demo` runs `benches/demo.sp`, the lock bench cut to 10 ms, at tt on the extracted pair (test mode, 397 Hz through 10 kOhm, PDEL = +10, G = 1). It prints the code every millisecond while it runs, then the code every 0.5 ms and the mean code of the last millisecond. On a fresh clone of commit bd9333c, with the preamp's new DC feedback, it took 19 min 54 s while a whole CI run shared the machine, the builds included. The code read 10 from 9 ms and averaged 10.02 over the last millisecond. Before the new DC feedback, fresh clones of commits 04d9623 and a077d8a took 10 min 20 s and 9 min 40 s.

`make test` ends with a table of the CPU and wall time of every bench, summed over its corners, samples and planted faults. The command benches (model, logic and flow) count the processes they wait for, such as Icarus, ngspice, Yosys and OpenROAD. The last lines give the CPU of all benches against the CI budget of 180 minutes and the wall time of `make test` against 28 minutes on 8 cores. A run whose log holds no CPU time is shown as missing and fails `make test`.

`make plots` redraws the curves in `doc/` and needs matplotlib, which CI does not install. `make layout-png` redraws the layout picture, and `make crossed` runs the crossed corners. `make tester` runs the tester's two-sided skew read on the model with known skews, and `make records` the code transfer and tracking records. Their results are in `doc/datasheet.rst`.

`.ci/run` installs the Python packages it needs and calls `make test`. The design review and its coverage are in `doc/design_review.rst`, and the design failures met on the way are in `doc/failures/`.
