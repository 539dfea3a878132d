# ----------------------------------------------------------------------------
# Makefile                         powder-lag build, demo and sign-off
# ----------------------------------------------------------------------------

SIGNOFF_CONFIG  := signoff/powder_lag.toml
SIGNOFF_CONFIGS := signoff/preamp_pair.toml signoff/powder_lag.toml

.PHONY: all demo plots crossed band-check tester records test measure-tests signoff clean

all: build/pcc_cosim.so build/gds/preamp_pair.gds

include rtl/build.mk
include layout/layout.mk

# ----------------------------------------------------------------------------
# Demo: whole circuit in test mode at tt, PDEL = +10
# ----------------------------------------------------------------------------
# The demo deck is no sign-off bench, so it runs from a configuration written
# into build/ that adds it to the sign-off one. signoff sim prints nothing
# until its run ends, so the progress lines are read from the run's log.

DEMO_CONFIG := build/demo.toml
DEMO_RUN    := build/demo
DEMO_TABLE  := $(DEMO_RUN)/spec/demo/tt/demo.txt

demo:
	@echo "demo: test mode at tt on the extracted pair, 397 Hz, PDEL = +10, G = 1"
	@echo "demo: about 15 to 20 minutes on a fresh clone, the builds included, then the code every millisecond"
	@$(MAKE) --no-print-directory build/pcc_cosim.so build/gds/preamp_pair.gds
	@printf '%s\n' 'include = "$(SIGNOFF_CONFIG)"' '' '[[bench]]' 'name = "demo"' 'deck = "benches/demo.sp"' \
	    'post = "python3 tools/measure.py lock $$SIGNOFF_DIR/demo.txt --supply $$SIGNOFF_DVDD --target 10 --window 1e-3"' \
	    > $(DEMO_CONFIG)
	@rm -rf $(DEMO_RUN); \
	signoff sim $(DEMO_CONFIG) demo --corner tt --out $(DEMO_RUN) > build/demo.log 2>&1 & pid=$$!; \
	tail -n +1 -F --pid=$$pid $(DEMO_RUN)/spec/demo/tt/run.log 2>/dev/null | grep --line-buffered '^demo:'; \
	status=0; wait $$pid || status=$$?; \
	cat build/demo.log; exit $$status
	@echo "demo: code every 0.5 ms"
	@python3 tools/measure.py trace $(DEMO_TABLE) --supply 1.8 --step 0.5e-3

# ----------------------------------------------------------------------------
# Datasheet curves, committed in doc/
# ----------------------------------------------------------------------------

# The skew histogram reads the sample runs of the last `make test`, and the
# code transfer the table of `make records`.
plots: build/pcc_cosim.so
	signoff sim $(SIGNOFF_CONFIG) gain lock --corner tt --samples 0
	python3 tools/plots.py --supply 1.8 \
	    --gain build/signoff/powder_lag.sim.gain/spec/gain/tt/gain.txt \
	    --lock build/signoff/powder_lag.sim.lock/spec/lock/tt/lock.txt \
	    --skew build/signoff/powder_lag/spec/skew \
	    --transfer build/records/transfer.txt

# ----------------------------------------------------------------------------
# Tester's skew read on the model, outside CI
# ----------------------------------------------------------------------------

tester:
	python3 tools/tester.py build/tester --jobs 2

# Code transfer at every G and tracking against D and level, on the model
records:
	python3 tools/records.py build/records --jobs 3

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------
# The supplies apart cost most power at ff and 70 C, so the power bench runs
# there and the others at tt.

CROSSED_CONFIG  := benches/crossed_corners.toml
CROSSED_CORNERS := ff_1v62_70c,ss_1v98_0c,sf_1v62_0c,sf_1v62_70c,fs_1v62_0c,fs_1v62_70c,tt_rc_high,tt_rc_low
CROSSED_JOBS    ?= 2

crossed:
	@status=0; \
	signoff sim $(CROSSED_CONFIG) gain loop noise startup offset skew sustained band --samples 0 -j $(CROSSED_JOBS) \
	    --corner $(CROSSED_CORNERS),tt_avdd_high,tt_avdd_low --out build/signoff/crossed_corners || status=$$?; \
	signoff sim $(CROSSED_CONFIG) power --samples 0 -j $(CROSSED_JOBS) \
	    --corner $(CROSSED_CORNERS),ff_avdd_high,ff_avdd_low --out build/signoff/crossed_corners.power || status=$$?; \
	exit $$status

# ----------------------------------------------------------------------------
# 60 Hz skew by transient, outside CI
# ----------------------------------------------------------------------------
# The three samples of the band bench at ff_hot with the largest 60 Hz skew
# by AC are run again as 0.5 s transients.

band-check: build/gds/preamp_pair.gds
	signoff sim $(SIGNOFF_CONFIG) band --corner ff_hot --samples 30 -j 2 --out build/signoff/band_check
	python3 tools/band_check.py build/signoff/band_check --corner ff_hot --count 3 --jobs 2 --out build/band_check

# ----------------------------------------------------------------------------
# Test: what CI runs
# ----------------------------------------------------------------------------

measure-tests:
	python3 -m pytest -q tests

# The configurations run side by side and whole, even after one has failed.
# The drawn pair's DRC, extraction and LVS take one core each while the front
# end's benches fill the others. Each log is printed when both have ended.
signoff: build/pcc_cosim.so build/gds/preamp_pair.gds
	@status=0; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do cat build/$$(basename $$config .toml).log; done; \
	exit $$status

test:
	@start=$$(date +%s); \
	status=0; \
	$(MAKE) --no-print-directory all && \
	$(MAKE) --no-print-directory measure-tests && \
	$(MAKE) --no-print-directory signoff || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	echo "---- simulation time ----"; \
	python3 tools/bench_cpu.py build/signoff/preamp_pair build/signoff/powder_lag \
	    --wall $$(( $$(date +%s) - start )) || { [ $$status -ne 0 ] || status=1; }; \
	exit $$status

clean:
	rm -rf build
