# Block area: the routed block (alu16, synthesized onto our cells) signed off, and the same RTL
# on the kit's hs cells for comparison.
#   make block           everything below for ours, then the block figures
#   make block-synth     flow/synth.py: the RTL onto our cells -> build/synth/alu16.v
#   make block-spec      build/flow/spec.tcl + one SDC per mode, from the spec file
#   make block-route     OpenROAD: floorplan, tracks, taps, PDN, place, IO pins, fanout repair,
#                        place, fill, route -> DEF (0 route violations, 0 unrouted nets,
#                        latch-up tap reach)
#   make block-gds       Magic: routed DEF + our .mag cells -> build/flow/alu16.gds
#   make block-drc       Magic full DRC + KLayout kit deck on the merged GDS (signoff/ scripts)
#   make block-lvs       Magic extraction vs the routed netlist + cells/*.spice in netgen
#   make block-sta       OpenRCX + OpenSTA at every corner of the spec file
#                        (block-sta-<corner>: one corner)
#   make block-specback  the values the tools used == the spec file; timing == the committed one
#   make block-timing-update  rewrite flow/timing.toml from the STA logs of the last block-sta
#   make block-kit       the same RTL on the kit's hs cells (flow/synth.py --target hs):
#                        place, route, OpenRCX + STA at tt 1.80 V, power -> build/flow_hs
#                        (comparison only: no DRC, no LVS, nothing committed)
#   make block-report    reports/block.md from build/flow and build/flow_hs (after both)
#   make block-every-cell  every logic and tie cell in the routed netlist (flow/every_cell.py)
#   BRACT_BLOCK=crcchk make block ...  the same steps on the second block (spec.toml [blocks.crcchk])
#   make block-damage    damaged copies must fail, each for its own reason
#                        (BLOCK_DAMAGE="lvs sta ..." picks groups; runs on the outputs of
#                        `make block`, which it only copies)
# Inputs: the spec file (flow/spec.toml, or BRACT_SPEC=FILE), the committed timing
# (flow/timing.toml, or BRACT_TIMING=FILE), build/tech.tcl, build/lib/bract.lef, $(MAG)/*.mag,
# build/lib/bract__<corner>.lib, build/synth/alu16.v (block-synth).
# FLOW_DEPS=0 runs a step on what is already built, without its prerequisites (the test
# plan builds once, then judges step by step).
# BRACT_BLOCK=NAME (environment or make variable): the block of flow/spec.toml [blocks.NAME]
# (flow/spec.py) instead of [block]; its run in build/flow_NAME and build/flow_hs_NAME, its
# committed timing flow/timing_NAME.toml.
ifneq ($(strip $(BRACT_BLOCK)),)
export BRACT_BLOCK
FLOW_OUT    ?= $(BUILD)/flow_$(BRACT_BLOCK)
export FLOW_KIT_OUT ?= $(BUILD)/flow_hs_$(BRACT_BLOCK)
export BRACT_TIMING ?= $(ROOT)/flow/timing_$(BRACT_BLOCK).toml
endif
FLOW_OUT    ?= $(BUILD)/flow
FLOW_LEF    ?= $(BUILD)/lib/bract.lef
FLOW_LIBDIR ?= $(BUILD)/lib
FLOW_TECH   ?= $(BUILD)/tech.tcl
FLOW_DEPS   ?= 1
# The spec file (flow/spec.toml, or the one BRACT_SPEC names) is read by flow/spec.py
# load_spec() alone, here too. ($(1): a Python expression of the spec s, without a comma.)
FLOW_SPEC_READ = PYTHONPATH=$(ROOT)/flow:$(ROOT)/scripts $(PYTHON) -c "import spec;s=spec.load_spec();print($(1))"
FLOW_CORNERS := $(shell $(call FLOW_SPEC_READ,' '.join(s['corner'])))
FLOW_ENV = FLOW_OUT=$(FLOW_OUT) FLOW_TECH_TCL=$(FLOW_TECH) FLOW_LEF=$(FLOW_LEF) FLOW_MAG=$(MAG) \
           FLOW_LIBDIR=$(FLOW_LIBDIR) FLOW_LOGIC="$(CELLS)" FLOW_TIES="$(TIES)" FLOW_PHYS="$(PHYS)" PYTHON=$(PYTHON)
FLOW_RUN = $(FLOW_ENV) $(PYTHON) $(ROOT)/flow/run.py
FLOW_SPEC = $(shell $(call FLOW_SPEC_READ,s['block']['rtl'] + ' ' + s['block']['top']))
FLOW_SYNTH = $(PYTHON) $(ROOT)/flow/synth.py --rtl $(ROOT)/$(word 1,$(FLOW_SPEC)) --top $(word 2,$(FLOW_SPEC)) \
             $(shell $(call FLOW_SPEC_READ,'--every-cell' if s['block'].get('every_cell') else ''))
flow_dep = $(if $(filter 1,$(FLOW_DEPS)),$(1))

.PHONY: block block-synth block-synth-hs block-spec block-route block-gds block-drc block-lvs \
        block-sta block-specback block-timing-update block-kit block-report block-damage \
        block-figures block-every-cell $(addprefix block-sta-,$(FLOW_CORNERS))

block: block-drc block-lvs block-specback
	@$(FLOW_RUN) figures

block-synth:
	@$(FLOW_SYNTH) --target ours

block-synth-hs:
	@$(FLOW_SYNTH) --target hs

block-spec:
	@$(KIT)
	@$(FLOW_RUN) spec

block-route: $(call flow_dep,block-spec block-synth $(FLOW_TECH) $(FLOW_LEF))
	@$(KIT)
	@$(FLOW_RUN) route

block-gds: $(call flow_dep,block-route mags)
	@$(KIT)
	@$(FLOW_RUN) gds

block-drc: $(call flow_dep,block-gds)
	@$(KIT)
	@$(FLOW_RUN) drc

block-lvs: $(call flow_dep,block-gds)
	@$(KIT)
	@$(FLOW_RUN) lvs

block-sta: $(call flow_dep,block-route $(foreach c,$(FLOW_CORNERS),$(FLOW_LIBDIR)/bract__$(c).lib))
	@$(KIT)
	@test -n "$(FLOW_CORNERS)" || { echo "FAIL block-sta: no corner read from the spec file (flow/spec.py)"; exit 1; }
	@for c in $(FLOW_CORNERS); do $(FLOW_RUN) sta $$c || exit 1; done

$(addprefix block-sta-,$(FLOW_CORNERS)): block-sta-%: $(call flow_dep,block-route $(FLOW_LIBDIR)/bract__%.lib)
	@$(KIT)
	@$(FLOW_RUN) sta $*

block-specback: $(call flow_dep,block-sta)
	@$(KIT)
	@$(FLOW_RUN) specback

block-timing-update:
	@$(PYTHON) $(ROOT)/flow/check_spec.py --write-timing $(FLOW_OUT)

block-kit: $(call flow_dep,block-spec block-synth-hs $(FLOW_TECH))
	@$(KIT)
	@$(FLOW_RUN) kit

block-report:
	@$(FLOW_ENV) $(PYTHON) $(ROOT)/flow/report.py -o $(ROOT)/reports/block.md

block-figures:
	@$(FLOW_RUN) figures

# every logic and tie cell of the library (scripts/cells.py) in the routed netlist
block-every-cell:
	@$(PYTHON) $(ROOT)/flow/every_cell.py $(FLOW_OUT)/$(word 2,$(FLOW_SPEC))_routed.v

block-damage:
	@$(KIT)
	@$(FLOW_ENV) $(PYTHON) $(ROOT)/flow/damage.py $(BLOCK_DAMAGE)
