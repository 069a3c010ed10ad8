# ---------------------------------------------------------------------------------------------
# Makefile   set-up, tests, sign-off and the lock run
# ---------------------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/tolringclock.toml
STAMP   := build/.deps

.PHONY: all deps test unit logic signoff pending lock sizing tdc ring_drift clean

all: test

# Python packages
$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

deps: $(STAMP)

# Tests and sign-off
test: deps unit signoff pending

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Closed loop at typical, with its lock transient plot
lock: deps
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/tolringclock.sim.loop/spec/loop/tt --out doc/lock_transient.png

# TDC steps at the three corners, without the mismatch samples that the sign-off run adds
tdc: deps
	signoff sim $(CONFIG) tdc --corner tt,ss,ff --samples 0 -j 3

# Ring frequency over 40 ns after a forward start, at each corner
DRIFT_BENCH := [[bench]]\nname    = "ring_drift"\ncommand = "python3 benches/pllbench.py ring_drift"\ncell    = ["rtwo_seg", "rtwo_bias", "tapbuf", "tapload"]\nminutes = 10\n

ring_drift: deps
	mkdir -p build
	{ cat $(CONFIG); printf '\n$(DRIFT_BENCH)'; } > build/ring_drift.toml
	for corner in tt ss ff; do signoff sim build/ring_drift.toml ring_drift --corner $$corner --samples 0 -j 1 || exit 1; done

# Sizing tables (committed, regenerated here)
sizing: deps
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf build sim_build
