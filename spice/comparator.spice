* ----------------------------------------------------------------------------
* comparator.spice             clocked StrongARM comparator with SR latch
* ----------------------------------------------------------------------------

.subckt comparator AVDD AVSS CLK INP INN Q

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* The first stage sees the 100 ns pad edge. It is long and narrow to keep the
* crossover charge of each edge small against the switched charge.

XMCP1  clock_b   CLK       AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=2    as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, limits crossover and leaks little with CLK from a lower supply
XMCN1  clock_b   CLK       AVSS     AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, limits crossover on slow edge
XMCP2  clock     clock_b   AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives tail and precharge gates, L=0.35 for leakage
XMCN2  clock     clock_b   AVSS     AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, fall edge not critical

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* arm_s falls when INP is above INN, arm_r when it is below. Both rest high
* while clock is low.
*
* Each decision kicks about 13 mV onto the preamp output (about 1.3 pF) and
* 2.7 mV onto VCMP (4.6 pF), so the channel trips about 0.7 mV below zero at
* its input. Both channels share the shift, so it cancels in the loop and in
* the skew, and it is kept. Balancing it would mean giving VCMP the preamp
* output's impedance, and VCMP is shared, so each channel's kick would then
* move the other channel's reference.

XMT    tail      clock     AVSS     AVSS  sky130_fd_pr__nfet_01v8 W=1    L=0.5  as=0.29   ad=0.29   ps=2.58 pd=2.58 $ sets integration rate, small to keep kickback low

* input pair
XMIP   stack_s   INP       tail     AVSS  sky130_fd_pr__nfet_01v8 W=4    L=1    as=1.16   ad=1.16   ps=8.58 pd=8.58 $ area for offset, own instance for mismatch
XMIN   stack_r   INN       tail     AVSS  sky130_fd_pr__nfet_01v8 W=4    L=1    as=1.16   ad=1.16   ps=8.58 pd=8.58 $ area for offset, own instance for mismatch

* cross-coupled pair
XMLNS  arm_s     arm_r     stack_s  AVSS  sky130_fd_pr__nfet_01v8 W=1    L=0.5  as=0.29   ad=0.29   ps=2.58 pd=2.58 $ long enough that its offset divides by the input gain
XMLNR  arm_r     arm_s     stack_r  AVSS  sky130_fd_pr__nfet_01v8 W=1    L=0.5  as=0.29   ad=0.29   ps=2.58 pd=2.58 $ long enough that its offset divides by the input gain
XMLPS  arm_s     arm_r     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=1    L=0.5  as=0.29   ad=0.29   ps=2.58 pd=2.58 $ matches nfet strength, moderate area for offset
XMLPR  arm_r     arm_s     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=1    L=0.5  as=0.29   ad=0.29   ps=2.58 pd=2.58 $ matches nfet strength, moderate area for offset

* precharge
* The tail is off while clock is low, so the precharge devices carry no
* static current and their length sets only the precharge time.
XMRS   arm_s     clock     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ precharges within the clock's low half, L=0.35 costs only speed
XMRR   arm_r     clock     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ precharges within the clock's low half, L=0.35 costs only speed
XMRSS  stack_s   clock     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ clears the last decision, L=0.35 costs only speed
XMRSR  stack_r   clock     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ clears the last decision, L=0.35 costs only speed

* ----------------------------------------------------------------------------
* Decision buffer
* ----------------------------------------------------------------------------
* Two inverters isolate arm_s and arm_r from the SR latch. Driven directly, a
* NAND input loads arm_s and arm_r differently in the two latch states, which
* pulled every decision toward the previous one by more than 1 mV.

XMBP1S set       arm_s     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small, same load on both latch outputs
XMBN1S set       arm_s     AVSS     AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small, same load on both latch outputs
XMBP1R reset     arm_r     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small, same load on both latch outputs
XMBN1R reset     arm_r     AVSS     AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small, same load on both latch outputs
XMBP2S set_n     set       AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small, drives one NAND input
XMBN2S set_n     set       AVSS     AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small, drives one NAND input
XMBP2R reset_n   reset     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small, drives one NAND input
XMBN2R reset_n   reset     AVSS     AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small, drives one NAND input

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------

* q_int = nand(set_n, qb_int)
XMSP1  q_int     set_n     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on set_n, long for leakage
XMSP2  q_int     qb_int    AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on qb_int, long for leakage
XMSN1  q_int     set_n     mid_s    AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on set_n, long for leakage
XMSN2  mid_s     qb_int    AVSS     AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on qb_int, long for leakage

* qb_int = nand(reset_n, q_int)
XMRP1  qb_int    reset_n   AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on reset_n, long for leakage
XMRP2  qb_int    q_int     AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on q_int, long for leakage
XMRN1  qb_int    reset_n   mid_r    AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on reset_n, long for leakage
XMRN2  mid_r     q_int     AVSS     AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on q_int, long for leakage

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

XMOP   Q         qb_int    AVDD     AVDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ edges under 1 ns into 10 fF, L=0.35 for leakage
XMON   Q         qb_int    AVSS     AVSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, edges under 1 ns into 10 fF

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
* Placeholder loads until the block is drawn. Remove them for extraction.

C_wire_CLK      CLK      AVSS  2f
C_wire_clock_b  clock_b  AVSS  1f
C_wire_clock    clock    AVSS  3f
C_wire_INP      INP      AVSS  2f
C_wire_INN      INN      AVSS  2f
C_wire_tail     tail     AVSS  1f
C_wire_stack_s  stack_s  AVSS  1f
C_wire_stack_r  stack_r  AVSS  1f
C_wire_arm_s    arm_s    AVSS  2f
C_wire_arm_r    arm_r    AVSS  2f
C_wire_set      set      AVSS  1f
C_wire_reset    reset    AVSS  1f
C_wire_set_n    set_n    AVSS  1f
C_wire_reset_n  reset_n  AVSS  1f
C_wire_mid_s    mid_s    AVSS  1f
C_wire_mid_r    mid_r    AVSS  1f
C_wire_q_int    q_int    AVSS  1f
C_wire_qb_int   qb_int   AVSS  2f
C_wire_Q        Q        AVSS  2f

.ends comparator
