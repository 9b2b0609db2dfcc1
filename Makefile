# Bract: `make lib` builds the tool, every cell and every view; `make test` checks them.
# Each area keeps its own fragment beside its scripts; this file only ties them.
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD  := $(ROOT)/build
BRACT  := $(ROOT)/target/release/bract
PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT    := $(ROOT)/scripts/kitcheck.sh

# The cells, as their schematics declare them (`*@ function` / `*@ tie` / `*@ physical`,
# scripts/cells.py): logic cells are laid out, signed off, extracted, characterised and modelled;
# tie cells (TIES) the same but for the timing tables (their tests: char/tiecheck.py); physical-only
# cells (tap, fills) are laid out and signed off. A run on other cells sets CELLS and TIES.
CELLS  := $(shell python3 $(ROOT)/scripts/cells.py list logic)
ifeq ($(origin TIES),undefined)
TIES   := $(shell python3 $(ROOT)/scripts/cells.py list tie)
endif
PHYS   := $(shell python3 $(ROOT)/scripts/cells.py list physical)
ifeq ($(strip $(CELLS)),)
$(error no logic cell declared: python3 scripts/cells.py list logic)
endif
MAG    := $(BUILD)/mag

export PYTHONPATH := $(ROOT)/scripts
export OMP_NUM_THREADS := 1
export TMPDIR := /tmp

.PHONY: lib test tool mags update-lib
.DEFAULT_GOAL := lib

tool:
	cargo build --release --locked -q

$(BRACT): tool

$(BUILD)/tech.tcl: $(ROOT)/tech/sky130_hs.toml tool
	@mkdir -p $(BUILD)
	$(BRACT) tech --tcl > $@

# The cores this make may use (nproc follows the affinity, `taskset -c 0,1` gives 2; it also
# obeys OMP_NUM_THREADS, which is 1 here for ngspice): library-wide steps that loop over the
# cells run JOBS at a time, each run in a folder of its own (make -j, -Otarget: one block of
# output per target).
JOBS   ?= $(shell env -u OMP_NUM_THREADS nproc)
JMAKE   = $(MAKE) --no-print-directory -j$(JOBS) -Otarget

# A logic cell's layout is one `bract cell` run per bract binary, schematic and template
# (signoff/widths.py run: its result and layout kept in build/route/runs and build/route/mag, laid
# out again only when the sha256 of one of the three changed); the width table and the route
# proofs read the same runs, so no cell is laid out twice in a run (bench/route.sh times runs of
# its own on purpose). A cell that does not route stops `make mags`. The cells run JOBS at a time
# (mag-<cell>, each writing its own files). A layout goes to mag.new when its text changed, TAP
# and the fills are written there by bract, and only a .mag whose text changed is copied on to
# build/mag, so the views of an unchanged cell stay up to date.
.PHONY: $(addprefix mag-,$(CELLS) $(TIES))
$(addprefix mag-,$(CELLS) $(TIES)): mag-%:
	@$(RT_ENV) $(PYTHON) $(SO)/widths.py run $* --status $(RT)/status || exit 1; \
	  st=$(RT)/status/$*; [ "$$(head -1 $$st)" = routed ] || { echo "FAIL mags $*: $$(sed -n 2p $$st)"; exit 1; }; \
	  cmp -s $(RT)/mag/$*.mag $(MAG).new/$*.mag || cp $(RT)/mag/$*.mag $(MAG).new/

mags: tool
	@mkdir -p $(MAG) $(MAG).new
	@$(JMAKE) $(addprefix mag-,$(CELLS) $(TIES))
	$(BRACT) tap -o $(MAG).new
	$(BRACT) fill -o $(MAG).new
	@for f in $(MAG).new/*.mag; do cmp -s $$f $(MAG)/$${f##*/} || cp $$f $(MAG)/; done

include $(ROOT)/signoff/signoff.mk
include $(ROOT)/signoff/route.mk
include $(ROOT)/extract/extract.mk
include $(ROOT)/char/char.mk
include $(ROOT)/flow/flow.mk

# lib: every view of every cell, into build/lib (lib/ holds the committed copies). The
# characterization first, as `make liberty` runs it (JOBS cell x corner runs at a time); as plain
# prerequisites of the Liberty files its runs would go one at a time.
lib: mags
	@$(MAKE) --no-print-directory liberty
	@$(MAKE) --no-print-directory $(LIB_VIEWS)

# update-lib: after a change of a cell, the template or the tool, copy the fresh views into lib/ and
# rewrite reports/library.md, for commit; the checks then compare every later build with them.
update-lib: lib
	cp $(BUILD)/lib/bract.lef $(BUILD)/lib/bract__*.lib $(BUILD)/lib/bract.v $(ROOT)/lib/
	$(MAKE) -s report

test:
	$(PYTHON) $(ROOT)/tests/run.py
