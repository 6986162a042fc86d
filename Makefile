# Galvex 10 GHz self-injected push-push oscillator

CORNER ?= typical
CODE ?= 5
CONFIG := signoff/oscillator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all check test signoff osc tester core delay bias detector stability isf clean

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
	$(PYTHON) benches/stability.py --corner $(CORNER)

# IMPULSE SENSITIVITY, OUTSIDE CI
# An attempt at the circuit is a patch applied to a copy of the tree, never a switch in the product.
ISF_TREE := build/isf_tree
ISF_COMMIT := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- ip benches measure || echo -modified)
ISF_ENV = ISF_CODE=$(CODE) ISF_COMMIT=$(ISF_COMMIT) ISF_RUNS=$(CURDIR)/runs

isf:
ifdef PATCH
	rm -rf $(ISF_TREE)
	mkdir -p $(ISF_TREE)
	rsync -a --exclude /build --exclude /.git ./ $(ISF_TREE)/
	patch -d $(ISF_TREE) -p1 < $(abspath $(PATCH))
	cd $(ISF_TREE) && $(ISF_ENV) ISF_PATCH=$(PATCH) signoff sim benches/sweeps.toml isf --corner $(CORNER)
else
	$(ISF_ENV) signoff sim benches/sweeps.toml isf --corner $(CORNER)
endif

clean:
	rm -rf build
