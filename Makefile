# spilc build and verification

CORNER ?= typ
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test lock signoff blocks loop detector settle ci clean

all: test signoff

# Run the unit tests
test:
	$(PYTHON) -m pytest -q tests

# Refresh the locked files from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Run every sign-off configuration
signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Run one bench at one corner while designing
blocks loop detector:
	$(SIGNOFF) sim signoff/spilc.toml $@ --corner $(CORNER)

# Settle the whole transistor loop from preset codes
settle:
	$(PYTHON) scripts/bench.py settle --corner $(CORNER) --folder build/settle/$(CORNER)
	$(PYTHON) scripts/record_settle.py build/settle/$(CORNER) runs/settle_$(CORNER)

ci:
	bash .ci/run

clean:
	rm -rf build
