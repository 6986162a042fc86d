# Galvex 10 GHz self-injected push-push oscillator

CORNER ?= typical
CODE ?= 5
CONFIG := signoff/oscillator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all check test signoff osc tester core delay bias detector loop_gain tail_noise stability calibrate calibrate_records startup_noise crossings isf layout drawn layout_png clean

all: check

# TESTS AND SIGN-OFF
# Every configuration runs even when the tests or another configuration fail.
check:
	@status=0; $(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: drawn
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; \
	signoff run $$config || status=1; done; exit $$status

# BENCHES AT ONE CORNER
osc tester core delay bias detector loop_gain tail_noise: drawn
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# START-UP NOISE
# rewrites benches/startup.sp from its seed
startup_noise:
	$(PYTHON) benches/make_startup.py

# DETECTOR CALIBRATION IN THE MACRO, OUTSIDE CI
# rewrites tester/calibration.py from the search record at typical
calibrate: drawn
	signoff sim benches/sweeps.toml calibrate --corner typical --samples 0 --out build/calibrate

# the same calibration again from the records of the last make calibrate, without simulating
calibrate_records:
	$(PYTHON) tester/calibrate.py --records build/calibrate/spec/calibrate/typical --corner typical

# BLOCK BENCHES AT THE CROSSINGS, OUTSIDE CI
crossings: drawn
	$(PYTHON) benches/crossings.py $(ONLY)

# STABILITY SWEEP, OUTSIDE CI
# It runs on the schematics for the same reason as make isf, and its table says so.
JOBS ?= 2

stability: drawn
	signoff sim benches/sweeps.toml stability --corner $(CORNER) --samples 0 --schematic --out build/stability_$(CORNER) -D jobs="$(JOBS)"

# LAYOUT
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes its preprocessed modules to the temporary folder under fixed
# names and removes them, so two KLayout runs at once (the planted faults of signoff/core.toml
# are built side by side) can remove each other's files. Each run gets a folder of its own.
# KLayout exits 0 after such an error, so the recipe checks that both cells were written anew.
GDS := build/layout/core.gds build/layout/bank.gds

layout:
	@rm -f $(GDS); tmp=$$(mktemp -d) && status=0; \
	TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw.py || status=1; \
	rm -rf $$tmp; for gds in $(GDS); do test -s $$gds || { echo "layout: $$gds not written"; status=1; }; done; \
	exit $$status

# Magic's extraction of the drawn cells, each transistor's parallel fingers written as one
# instance with m, for the whole-macro configuration and the sweeps
drawn: layout
	rm -f build/extracted/core.spice build/extracted/bank.spice
	signoff extract signoff/core.toml core bank
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/layout/core_merged.spice
	$(PYTHON) layout/merge_fingers.py build/extracted/bank.spice build/layout/bank_merged.spice

layout_png: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/png.py

# IMPULSE SENSITIVITY, OUTSIDE CI
# An attempt at the circuit is a patch applied to a copy of the tree, never a switch in the product.
# It runs on the schematics, as its recorded runs did when Magic's unmerged fingers made each
# 1 ps of the extracted macro three times slower.
ISF_TREE := build/isf_tree
ISF_COMMIT := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- ip benches measure || echo -modified)
ISF_ENV = ISF_CODE=$(CODE) ISF_NODES=$(NODES) ISF_COMMIT=$(ISF_COMMIT) ISF_RUNS=$(CURDIR)/runs

isf: drawn
ifdef PATCH
	rm -rf $(ISF_TREE)
	mkdir -p $(ISF_TREE)
	rsync -a --exclude /build --exclude /.git ./ $(ISF_TREE)/
	patch -d $(ISF_TREE) -p1 < $(abspath $(PATCH))
	$(MAKE) -C $(ISF_TREE) drawn
	cd $(ISF_TREE) && $(ISF_ENV) ISF_PATCH=$(PATCH) signoff sim benches/sweeps.toml isf --corner $(CORNER) --samples 0 --schematic --out build/isf_$(CORNER)_$(CODE)
else
	$(ISF_ENV) signoff sim benches/sweeps.toml isf --corner $(CORNER) --samples 0 --schematic --out build/isf_$(CORNER)_$(CODE)
endif

clean:
	rm -rf build
