# ----------------------------------------------------------------------------
# build.mk                     delay loop library for ngspice d_cosim
# ----------------------------------------------------------------------------

PCC_COSIM_SOURCES := rtl/pcc_cosim.sv rtl/pcc_loop.sv
PCC_COSIM_WORK    := build/pcc_cosim.vlnggen

# vlnggen names its library after the first argument ending in .v, so with
# SystemVerilog sources alone it writes a file called .so in its working
# folder. It runs in a scratch folder and the result is renamed. The -- keeps
# ngspice from taking the Verilator options as its own.
build/pcc_cosim.so: $(PCC_COSIM_SOURCES)
	rm -rf $(PCC_COSIM_WORK)
	mkdir -p $(PCC_COSIM_WORK)
	cd $(PCC_COSIM_WORK) && ngspice vlnggen -- --top-module pcc_cosim \
	    $(addprefix ../../,$(PCC_COSIM_SOURCES))
	mv $(PCC_COSIM_WORK)/.so $@
