* run at ff_hot, 1.98 V, 70 C
.param MC_MM_SWITCH=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.option seed=1 klu gmin=1e-18 abstol=1e-15 itl1=1000 method=gear
.temp 70
.param vdd=1.98
.param dvdd=1.98
.include cells.spice
.subckt powder_lag AVDD AVSS IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B
Xpre   AVDD AVSS INA INB OUTA OUTB RST_N VBP VBPC VBN VBNC VREF NWA PWA NWB PWB preamp_pair
C_wire_INA   INA   AVSS 5f
.ends powder_lag
Vavdd   AVDD   0       {vdd}
Va      SRC_A  0       DC 0 AC 1
Xdut    AVDD 0 IREF MIC_A MIC_B CLK RST_N TEST SIGN_A SIGN_B  powder_lag
.control
set num_threads=1
ac lin 3 60 500
wrdata band.txt v(xdut.outa) v(mic_a) v(xdut.outb) v(mic_b)
.endc
.param vdd=1.98
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.end
