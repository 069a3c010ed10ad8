# ---------------------------------------------------------------------------------------------
# Makefile   set-up, tests, sign-off and the lock run
# ---------------------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/tolringclock.toml
STAMP   := build/.deps

.PHONY: all deps test unit logic signoff pending lock lock_200 settle_transistor sizing mismatch coarse_bank tdc ring_drift saff_offset crossings clean

all: test

# Python packages
$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

deps: $(STAMP)

# Tests and sign-off. The unit tests run beside the sign-off run, which takes far longer; a failure
# of either fails the target.
test: deps
	$(MAKE) --no-print-directory -j2 unit signoff
	@$(MAKE) --no-print-directory pending

unit: deps
	$(PYTHON) -m pytest -q tests

# Runs side by side: one per core, and one per 2.8 GB of the machine's memory (GB of 2^30 bytes),
# because each ngspice of the TDC and loop benches holds up to 2.7 GB.
CORES       := $(shell nproc)
MEMORY_RUNS := $(shell awk '/^MemTotal:/ { print int($$2 / (2.8 * 1048576)) }' /proc/meminfo)
SIGNOFF_JOBS ?= $(shell if [ $(MEMORY_RUNS) -lt $(CORES) ]; then echo $(MEMORY_RUNS); else echo $(CORES); fi)
JOBS_LIMIT   := $(shell if [ $(MEMORY_RUNS) -lt $(CORES) ]; then echo "memory, $(MEMORY_RUNS) runs of 2.8 GB"; else echo "cores, $(CORES)"; fi)

signoff: deps
	@echo "signoff run: -j $(SIGNOFF_JOBS), set by $(JOBS_LIMIT)"
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)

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

# Loop bench modes outside CI, each MODE:CORNER in its own configuration and run folder:
# build/signoff/<mode>_<corner>.sim.<mode>/spec/<mode>/<corner>/command.log
LOOP_CORNERS ?= tt ss ff
LOOP_CELLS   := ["rtwo_seg", "rtwo_bias", "tapbuf", "tapload", "saff", "treebuf", "refbuf", "counter", "retimer", "outdiv", "outdrv"]
LOOP_BENCH   := [[bench]]\nname    = "%s"\ncommand = "python3 benches/bench_loop.py %s"\ncell    = $(LOOP_CELLS)\nminutes = 600\n
loop_runs     = status=0; for item in $(1); do \
	mode=$${item%%:*}; corner=$${item\#\#*:}; \
	{ cat $(CONFIG); printf '\n$(LOOP_BENCH)' $$mode $$mode; } > build/$${mode}_$$corner.toml; \
	signoff sim build/$${mode}_$$corner.toml $$mode --corner $$corner -j 1 || status=1; \
	done; exit $$status

# Ten cycles in lock (and their probe) at 200 steps a DCO cycle
lock_200: deps
	mkdir -p build
	$(call loop_runs,$(foreach corner,$(LOOP_CORNERS),lock_200:$(corner)))

# Settling run with transistor samplers, tree, tap buffers and retimers at every corner, then
# the whole transistor loop at typical
settle_transistor: deps
	mkdir -p build
	$(call loop_runs,$(foreach corner,$(LOOP_CORNERS),settle_transistor:$(corner)) loop_transistor:tt)

# Ring frequency over 40 ns after a forward start, at each corner
DRIFT_BENCH := [[bench]]\nname    = "ring_drift"\ncommand = "python3 benches/pllbench.py ring_drift"\ncell    = ["rtwo_seg", "rtwo_bias", "tapbuf", "tapload"]\nminutes = 10\n

ring_drift: deps
	mkdir -p build
	{ cat $(CONFIG); printf '\n$(DRIFT_BENCH)'; } > build/ring_drift.toml
	for corner in tt ss ff; do signoff sim build/ring_drift.toml ring_drift --corner $$corner --samples 0 -j 1 || exit 1; done

# Sampler offset over mismatch samples of OFFSET_SAMPLERS samplers each, at typical
OFFSET_SAMPLES  ?= 2
OFFSET_SAMPLERS ?= 48
OFFSET_BENCH    := [[bench]]\nname    = "saff_offset"\ncommand = "python3 sizing/saff_offset.py --samplers $(OFFSET_SAMPLERS)"\ncell    = ["saff"]\nminutes = 60\n

saff_offset: deps
	mkdir -p build
	{ cat $(CONFIG); printf '\n$(OFFSET_BENCH)'; } > build/saff_offset.toml
	signoff sim build/saff_offset.toml saff_offset --corner tt --samples $(OFFSET_SAMPLES) -j 1

# Crossing corners, outside CI: slow and cold, fast and hot at low supply. The configuration
# includes the sign-off one and adds the corners, and each bench runs at each, one at a time.
# ss_rc_low and ff_rc_high cross the passives against the transistors
# (make crossings CROSSINGS=ss_rc_low,ff_rc_high).
CROSSINGS        := ss_cold,ff_hot
CROSSING_BENCHES := ring retime outdiv

# one corner: name, process, supply, temperature, passives and line Q and C
define crossing_corner
[[corner]]
name    = "$(1)"
process = "$(2)"
vdd     = $(3)
temp    = $(4)
res     = "$(5)"
cap     = "$(5)"
params  = { line_q = $(6), line_c = $(7) }

endef

define CROSSING_CONFIG
# build/crossings.toml, written by make crossings from the Makefile
include = "signoff/tolringclock.toml"
name    = "crossings"

$(call crossing_corner,ss_cold,ss,1.71,-40,high,10.0,1.1)
$(call crossing_corner,ff_hot,ff,1.71,125,low,12.0,0.9)
$(call crossing_corner,ss_rc_low,ss,1.71,125,low,12.0,0.9)
$(call crossing_corner,ff_rc_high,ff,1.89,-40,high,10.0,1.1)
endef
export CROSSING_CONFIG

build/crossings.toml: Makefile
	mkdir -p build
	printf '%s\n' "$$CROSSING_CONFIG" > $@

crossings: deps build/crossings.toml
	signoff validate build/crossings.toml
	signoff sim build/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 1

# Sizing tables (committed, regenerated here)
sizing: deps
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# Threshold and inverter delay mismatch tables at every corner, about 15 CPU minutes
mismatch: deps
	$(PYTHON) sizing/mismatch.py

# Switched capacitance of every coarse code on the segment's netlist, about 4 CPU minutes a corner;
# the logic bench's plant reads the tables
coarse_bank: deps
	$(PYTHON) sizing/coarse_bank.py --corner tt
	$(PYTHON) sizing/coarse_bank.py --corner ss
	$(PYTHON) sizing/coarse_bank.py --corner ff

clean:
	rm -rf build sim_build
