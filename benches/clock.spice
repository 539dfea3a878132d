* ----------------------------------------------------------------------------
* clock.spice                      50 kHz bench clock with 100 ns edges
* ----------------------------------------------------------------------------
* Each edge is drawn as five straight pieces, so ngspice places a time point
* every 20 ns along it. With one straight edge it took steps of 40 ns across
* the start of the clock buffers' switching, rejected them, and restarted
* from solutions in which the latches had flipped. Their nodes hold less
* charge than chgtol, so the flips passed the truncation check.

.subckt clock_source CLK params: delay=10u
Vclk    CLK_S  0       PWL(0 0 20n {0.2*dvdd} 40n {0.4*dvdd} 60n {0.6*dvdd} 80n {0.8*dvdd} 100n {dvdd}
+                          10u {dvdd} 10.02u {0.8*dvdd} 10.04u {0.6*dvdd} 10.06u {0.4*dvdd} 10.08u {0.2*dvdd} 10.1u 0 20u 0) r=0 td={delay}
Rclk    CLK_S  CLK     1k
.ends
