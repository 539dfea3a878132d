# ----------------------------------------------------------------------------
# Makefile                         powder-lag build, demo and sign-off
# ----------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/powder_lag.toml

.PHONY: all demo plots test measure-tests signoff clean

all: build/pcc_cosim.so

include rtl/build.mk

# ----------------------------------------------------------------------------
# Demo: whole circuit in test mode at tt, PDEL = +10
# ----------------------------------------------------------------------------

demo: build/pcc_cosim.so
	signoff sim $(SIGNOFF_CONFIG) lock --corner tt
	python3 tools/measure.py trace build/signoff/powder_lag.sim.lock/spec/lock/tt/lock.txt --supply 1.8 --step 0.5e-3

# ----------------------------------------------------------------------------
# Datasheet curves, committed in doc/
# ----------------------------------------------------------------------------

plots: build/pcc_cosim.so
	signoff sim $(SIGNOFF_CONFIG) loop lock --corner tt
	python3 tools/plots.py build/signoff/powder_lag.sim.loop/spec/loop/tt/loop.txt \
	    build/signoff/powder_lag.sim.lock/spec/lock/tt/lock.txt --supply 1.8

# ----------------------------------------------------------------------------
# Test: what CI runs
# ----------------------------------------------------------------------------

measure-tests:
	python3 -m pytest -q tests

signoff: build/pcc_cosim.so
	signoff run $(SIGNOFF_CONFIG)

test:
	@start=$$(date +%s); \
	status=0; \
	$(MAKE) --no-print-directory all && \
	$(MAKE) --no-print-directory measure-tests && \
	$(MAKE) --no-print-directory signoff || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
