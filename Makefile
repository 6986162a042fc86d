# Galvex 10 GHz self-injected push-push oscillator

CORNER ?= typical
CONFIG := signoff/oscillator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all check test signoff osc tester core delay bias detector stability layout layout_png clean

all: check

# TESTS AND SIGN-OFF
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit $$?; done

# BENCHES AT ONE CORNER
osc tester core delay bias detector:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# STABILITY SWEEP, OUTSIDE CI
stability:
	$(PYTHON) benches/stability.py --corner $(CORNER)

# LAYOUT
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw.py

layout_png: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/png.py

clean:
	rm -rf build
