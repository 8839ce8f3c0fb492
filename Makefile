SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all model sweep macro flow test pytest signoff plots clean
all: seq-cosim seq-netlist top-routed top-views layout model macro

include rtl.mk
include top.mk
include layout.mk

# MODEL
model: build/model/presla.osdi

build/model/presla.osdi: model/presla.va
	mkdir -p build/model
	openvaf model/presla.va -o $@

# The model bench at each corner, then the model's long ramp and noise records at both gain
# settings; writes doc/sweep.md. SWEEP_FLAGS=--schematic runs the bench on the blocks' schematics.
SWEEP_FLAGS ?=

sweep: model layout
	$(PYTHON) -m presla.sweep --signoff $(SIGNOFF) --out build/sweep --table doc/sweep.md $(SWEEP_FLAGS) tt slow fast

# MAIN JOB
macro: seq-cosim
	$(SIGNOFF) sim signoff/presla.toml macro --corner tt

# SEQUENCER LAYOUT
flow:
	tclsh flow/presla_seq.tcl

# TESTS
test: pytest seq-test seq-test-netlist seq-test-model seq-test-power-up signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs to its verdict before make fails, and the open list is printed either way.
# The configurations run side by side, each into its own log, which is printed whole in turn.
signoff: seq-cosim seq-netlist top-routed layout model
	@mkdir -p build/logs; \
	 for config in $(CONFIGS); do \
	   name=$$(basename $$config .toml); \
	   { $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	 done; \
	 wait; \
	 status=0; \
	 for config in $(CONFIGS); do \
	   name=$$(basename $$config .toml); \
	   cat build/logs/$$name.log; \
	   test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	 done; \
	 echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; \
	 exit $$status

# DATASHEET
# PLOT_RUNS is one sign-off output folder, or several that hold the transfer, noise,
# cmrr and slow macro runs between them (signoff sim --out DIR).
PLOT_RUNS ?= build/signoff/presla

plots:
	$(PYTHON) doc/plots.py $(PLOT_RUNS)

clean:
	rm -rf build
