# spilc build and verification

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CORNER ?= typ
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test lock signoff blocks loop detector logic reference settle crossings fit-bank ci clean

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
blocks loop detector logic:
	$(SIGNOFF) sim signoff/spilc.toml $@ --corner $(CORNER)

# Time the fixed reference deck, against which every CPU time is read
reference:
	$(PYTHON) scripts/bench.py reference --folder build/reference

# Settle the whole transistor loop from preset codes
settle:
	mkdir -p runs
	$(PYTHON) scripts/bench.py settle --corner $(CORNER) --folder build/settle/$(CORNER) \
		2>&1 | tee runs/settle_$(CORNER).log
	cp build/settle/$(CORNER)/settle.json runs/settle_$(CORNER).json
	$(PYTHON) scripts/plot_settle.py runs/settle_$(CORNER).json runs/settle_$(CORNER).png

# Run each block's shortest bench at the corner crossings, one ngspice run at a time
crossings:
	mkdir -p runs build
	$(PYTHON) scripts/crossings.py --folder build/crossings --record runs/crossings.md \
		2>&1 | tee build/crossings.log

# Refit the fine bank's binary trims by .ac at three corners, and write them into its netlist
fit-bank:
	$(PYTHON) scripts/fit_bank.py --folder build/fit_bank --write

ci:
	bash .ci/run

clean:
	rm -rf build
