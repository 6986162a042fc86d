# Galvex 10 GHz self-injected push-push oscillator

CORNER ?= typical
CONFIG := signoff/oscillator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all check test signoff osc tester core delay bias detector stability clean

all: check

# TESTS AND SIGN-OFF
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit $$?; done

# BENCHES AT ONE CORNER
osc tester core delay bias detector:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# STABILITY SWEEP, OUTSIDE CI
stability:
	signoff sim benches/sweeps.toml stability --corner $(CORNER)

clean:
	rm -rf build
