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

# bract rewrites every file it makes; written to mag.new first, only a .mag whose text changed
# is copied, so the views of an unchanged cell stay up to date. A cell is laid out again only
# when its schematic, the template or the tool is newer than its last run (mag.new/<cell>.done).
MAG_INPUTS = $(BRACT) $(ROOT)/tech/sky130_hs.toml
mags: tool
	@mkdir -p $(MAG) $(MAG).new
	@for c in $(CELLS) $(TIES); do d=$(MAG).new/$$c.done; \
	  if [ -f $$d ] && [ -z "$$(find $(ROOT)/cells/$$c.spice $(MAG_INPUTS) -newer $$d)" ]; then continue; fi; \
	  $(BRACT) cell $(ROOT)/cells/$$c.spice -o $(MAG).new || exit 1; touch $$d; done
	$(BRACT) tap -o $(MAG).new
	$(BRACT) fill -o $(MAG).new
	@for f in $(MAG).new/*.mag; do cmp -s $$f $(MAG)/$${f##*/} || cp $$f $(MAG)/; done

include $(ROOT)/signoff/signoff.mk
include $(ROOT)/signoff/route.mk
include $(ROOT)/extract/extract.mk
include $(ROOT)/char/char.mk
include $(ROOT)/flow/flow.mk

# lib: every view of every cell, into build/lib (lib/ holds the committed copies).
lib: mags $(LIB_VIEWS)

# update-lib: after a change of a cell, the template or the tool, copy the fresh views into lib/ and
# rewrite reports/library.md, for commit; the checks then compare every later build with them.
update-lib: lib
	cp $(BUILD)/lib/bract.lef $(BUILD)/lib/bract__*.lib $(BUILD)/lib/bract.v $(ROOT)/lib/
	$(MAKE) -s report

test:
	$(PYTHON) $(ROOT)/tests/run.py
