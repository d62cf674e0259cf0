# spilc build and verification

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CORNER ?= typ
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
.DEFAULT_GOAL := all

.PHONY: all test lock signoff layout extract flow blocks loop detector logic reference settle crossings sweep fit-bank ci clean

# Tools, kit and corner that each target needs
needs.test := $(PYTHON) ngspice iverilog vvp yosys
needs.layout := klayout pdk
needs.extract := $(needs.layout) $(SIGNOFF) magic $(PYTHON)
needs.blocks := $(SIGNOFF) $(PYTHON) ngspice pdk corner
needs.loop := $(needs.blocks) iverilog
needs.detector := $(needs.blocks)
needs.logic := $(SIGNOFF) $(PYTHON) iverilog vvp corner
needs.all := $(needs.extract) $(needs.loop)
needs.signoff := $(SIGNOFF) $(PYTHON) ngspice iverilog vvp yosys openroad klayout magic netgen pdk flowhome
needs.flow := $(PYTHON) yosys openroad klayout flowhome
needs.reference := $(PYTHON) ngspice pdk
needs.settle := $(needs.extract) ngspice iverilog corner
needs.crossings := $(needs.extract) ngspice
needs.fit-bank := $(needs.extract) ngspice
needs.sweep := $(needs.extract) ngspice iverilog

# Stop before any run when one of them is missing
goals := $(or $(MAKECMDGOALS),$(.DEFAULT_GOAL))
needed := $(sort $(foreach goal,$(goals),$(needs.$(goal))))
missing := $(firstword $(foreach tool,$(filter-out pdk corner flowhome,$(needed)),$(if $(shell command -v $(tool)),,$(tool))))
ifneq ($(missing),)
$(error $(missing) is not on PATH, and make $(goals) needs it)
endif
ifneq ($(filter pdk,$(needed)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set, and make $(goals) needs ihp-sg13g2 under it)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error PDK_ROOT is $(PDK_ROOT), which does not hold ihp-sg13g2)
endif
endif
ifneq ($(filter flowhome,$(needed)),)
ifeq ($(wildcard $(FLOW_HOME)/platforms/ihp-sg13g2),)
$(error FLOW_HOME is '$(FLOW_HOME)', which does not hold the OpenROAD flow's ihp-sg13g2 platform)
endif
endif
ifneq ($(filter corner,$(needed)),)
corners := $(shell $(PYTHON) -c 'import sys, tomllib; print(*(c["name"] for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' signoff/spilc.limits.toml)
ifneq ($(words $(CORNER))$(filter-out $(corners),$(CORNER)),1)
$(error CORNER=$(CORNER) is no corner of signoff/spilc.limits.toml, whose corners are $(or $(corners),unreadable))
endif
endif

# Run the blocks and loop benches side by side at one corner, then list the rows that signoff printed
all: extract
	$(PYTHON) scripts/run_benches.py --corner $(CORNER) --signoff $(SIGNOFF) blocks loop

# Run the unit tests
test:
	$(PYTHON) -m pytest -q tests

# Refresh the locked files from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Run every sign-off configuration
signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Draw the fine bank with the kit's device generators; the GDS stays in build/
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	mkdir -p build/layout
	rm -f build/layout/fine_bank.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/fine_bank.py -rd out=build/layout/fine_bank.gds
	test -s build/layout/fine_bank.gds

# Extract the drawn bank with signoff, and reduce it for the transient benches of signoff/spilc.toml
extract: layout
	rm -f build/extracted/fine_bank.spice build/extracted/fine_bank_reduced.spice
	$(SIGNOFF) extract signoff/fine_bank.toml fine_bank
	$(PYTHON) scripts/reduce_bank.py build/extracted/fine_bank.spice build/extracted/fine_bank_reduced.spice

# Take the logic through the stock OpenROAD flow; the layout stays in build/flow
flow:
	bash flow/run.sh

# Run one bench at one corner while designing
blocks loop detector logic:
	$(SIGNOFF) sim signoff/spilc.toml $@ --corner $(CORNER)

# Time the fixed reference deck, against which every CPU time is read
reference:
	$(PYTHON) scripts/bench.py reference --folder build/reference

# Settle the whole transistor loop from preset codes, with the extracted fine bank
settle: extract
	mkdir -p runs
	SPILC_BANK=build/extracted/fine_bank_reduced.spice $(PYTHON) scripts/bench.py settle --corner $(CORNER) --folder build/settle/$(CORNER) \
		2>&1 | tee runs/settle_$(CORNER).log
	cp build/settle/$(CORNER)/settle.json runs/settle_$(CORNER).json
	$(PYTHON) scripts/plot_settle.py runs/settle_$(CORNER).json runs/settle_$(CORNER).png

# Run each block's shortest bench at the corner crossings, one ngspice run at a time, with the
# extracted fine bank
crossings: extract
	mkdir -p runs build
	SPILC_BANK=build/extracted/fine_bank_reduced.spice \
		$(PYTHON) scripts/crossings.py --folder build/crossings --record runs/crossings.md \
		2>&1 | tee build/crossings.log

# Run the model in every coarse band and the transistor quiet runs in five, at every corner, with the
# extracted fine bank; the records are runs/sweep.md, runs/sweep.json and runs/sweep.png
sweep: extract
	mkdir -p runs build/sweep
	$(PYTHON) scripts/sweep.py --folder build/sweep --record runs --bank build/extracted/fine_bank_reduced.spice \
		2>&1 | tee build/sweep/sweep.log

# Refit the fine bank's trims by .ac at three corners on its extracted netlist, and write them
# and the unit sizes solved for them into its schematic; make extract then draws the new sizes
fit-bank: extract
	$(PYTHON) scripts/fit_bank.py --folder build/fit_bank --bank build/extracted/fine_bank_reduced.spice --write

ci:
	bash .ci/run

clean:
	rm -rf build
