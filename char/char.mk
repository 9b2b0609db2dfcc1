# Characterization area: ngspice characterization of the extracted cells, Liberty per corner,
# Verilog models with delays from the tt Liberty, and the checks.
#   make liberty     build/lib/bract__<corner>.lib for every corner of char/corners.toml,
#                    from build/pex/<CELL>.spice (R+C), CELL in $(CELLS) and $(TIES) (a tie cell: its
#                    DC level and leakage, no arcs); one run per cell x corner (a cell of many arcs: per
#                    part of its arcs, merged), CHAR_JOBS (the cores) at a time
#   make tiecheck    the tie cells' DC and supply-ramp tests (char/tiecheck.py, limits char/tie.toml)
#   make verilog     build/lib/bract.v (specify delays read from the tt Liberty)
#   make char-check  regenerated Liberty vs lib/*.lib (1% or an absolute floor per kind),
#                    Verilog vs Liberty, OpenSTA reads every Liberty and times INV_X1
#   make char-converge  the tables do not move with 10x tighter tolerances
#   make char-models    the decks' pruned copy of the kit's models gives the kit's numbers
CHAR        := $(ROOT)/char
CHAR_OUT    := $(BUILD)/char
CHAR_JOBS   ?= $(JOBS)
CHAR_LEF    ?= $(BUILD)/lib/bract.lef
CORNERS     := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(CHAR)/corners.toml)
CHAR_TT     := tt_025C_1v80
CHAR_LIBS   := $(foreach k,$(CORNERS),$(BUILD)/lib/bract__$(k).lib)
CHAR_VLOG   := $(BUILD)/lib/bract.v
CHAR_JSON   := $(foreach k,$(CORNERS),$(foreach c,$(CELLS) $(TIES),$(CHAR_OUT)/$(k)/$(c).json))
CHAR_SIM    := $(CHAR)/characterize.py $(CHAR)/charlib.py $(CHAR)/corners.toml $(CHAR)/power.toml \
               $(ROOT)/scripts/spicenet.py $(ROOT)/scripts/cells.py
CHAR_PY      = $(PYTHON) $(CHAR)

LIB_VIEWS += $(CHAR_LIBS) $(CHAR_VLOG)

.PHONY: liberty verilog char-check char-regen char-json char-verilog char-sta \
        char-edges char-converge

# One characterization run per (corner, cell): models loaded once, every arc's 7x7 sweep inside
# (a cell in CHAR_SPLIT: one per part, below).
$(CHAR_OUT)/%.json: $(CHAR_SIM)
	@$(KIT)
	@c=$(notdir $*); k=$(patsubst %/,%,$(dir $*)); \
	  test -f $(BUILD)/pex/$$c.spice || { echo "char: $(BUILD)/pex/$$c.spice missing (make pex)"; exit 1; }; \
	  $(CHAR_PY)/characterize.py --corner $$k --cell $$c --netlist $(BUILD)/pex/$$c.spice --out $@

# A cell of more arcs than characterize.py's ARCS_PER_JOB runs as N parts (parts(); CHAR_PARTS holds
# CELL:N for every cell), each its own job (its arcs, the whole DC part), so no single job runs long;
# `characterize.py --merge` makes the cell's record of them, checking that they agree.
# Only the cells declared in cells/ are characterized: a run on a netlist of tests/cases/ (the
# route proof's XOR2, signoff/route_signoff.sh, CELLS=XOR2) has no record to make, and asking
# characterize.py for one fails there.
CHAR_DECLARED := $(filter $(patsubst $(ROOT)/cells/%.spice,%,$(wildcard $(ROOT)/cells/*.spice)),$(CELLS) $(TIES))
CHAR_PARTS  := $(if $(CHAR_DECLARED),$(shell $(PYTHON) $(CHAR)/characterize.py --parts $(CHAR_DECLARED)))
ifneq ($(words $(CHAR_PARTS)),$(words $(CHAR_DECLARED)))
$(error char: no number of runs for every cell: $(PYTHON) char/characterize.py --parts $(CHAR_DECLARED))
endif
CHAR_SPLIT  := $(foreach p,$(CHAR_PARTS),$(if $(filter-out 1,$(lastword $(subst :, ,$(p)))),$(p)))

# $(1) corner, $(2) cell, $(3) its number of parts
# (the merge names the parts itself: the record also depends on the netlist and the declaration, below)
define CHAR_PART_RULES
$(CHAR_OUT)/$(1)/$(2).json: $(foreach i,$(shell seq $(3)),$(CHAR_OUT)/$(1)/$(2)/part$(i)of$(3).json)
	@$(CHAR_PY)/characterize.py --merge $(foreach i,$(shell seq $(3)),$(CHAR_OUT)/$(1)/$(2)/part$(i)of$(3).json) --out $$@
$(CHAR_OUT)/$(1)/$(2)/part%of$(3).json: $(CHAR_SIM) $(BUILD)/pex/$(2).spice $(ROOT)/cells/$(2).spice
	@$(KIT)
	@$(CHAR_PY)/characterize.py --corner $(1) --cell $(2) --netlist $(BUILD)/pex/$(2).spice --part $$*/$(3) --out $$@
endef
$(foreach k,$(CORNERS),$(foreach p,$(CHAR_SPLIT),$(eval $(call CHAR_PART_RULES,$(k),$(firstword $(subst :, ,$(p))),$(lastword $(subst :, ,$(p)))))))

# The records depend on the extracted netlists and the declarations (pattern rules cannot name two stems).
$(foreach k,$(CORNERS),$(foreach c,$(CELLS) $(TIES),$(eval $(CHAR_OUT)/$(k)/$(c).json: $(BUILD)/pex/$(c).spice $(ROOT)/cells/$(c).spice)))

char-json: $(CHAR_JSON)

# The LEF gives each cell's area.
$(BUILD)/lib/bract__%.lib: $(foreach c,$(CELLS) $(TIES),$(CHAR_OUT)/%/$(c).json) $(CHAR)/liberty.py $(CHAR)/tie.toml \
                           $(CHAR)/charlib.py $(CHAR)/corners.toml $(CHAR)/power.toml $(CHAR_LEF) $(ROOT)/scripts/lefread.py
	@$(CHAR_PY)/liberty.py --corner $* --char $(CHAR_OUT)/$* --cells $(CELLS) $(TIES) --lef $(CHAR_LEF) \
	  --phys $(PHYS) --out $@

# The cell x corner runs in parallel (CHAR_JOBS at a time), then the Liberty files.
liberty:
	@$(KIT)
	@$(MAKE) --no-print-directory -j$(CHAR_JOBS) char-json
	@$(MAKE) --no-print-directory $(CHAR_LIBS)

$(CHAR_VLOG): $(BUILD)/lib/bract__$(CHAR_TT).lib $(CHAR)/verilog.py $(CHAR)/libparse.py $(ROOT)/scripts/cells.py \
             $(foreach c,$(CELLS) $(TIES) $(PHYS),$(ROOT)/cells/$(c).spice)
	@$(CHAR_PY)/verilog.py --lib $< --phys $(PHYS) --out $@

verilog: liberty
	@$(MAKE) --no-print-directory $(CHAR_VLOG)

# Regeneration: every committed number within 1% (or the floor), structure exact.
char-regen: liberty
	@ok=0; for k in $(CORNERS); do \
	  $(CHAR_PY)/libcompare.py $(ROOT)/lib/bract__$$k.lib $(BUILD)/lib/bract__$$k.lib || ok=1; \
	done; exit $$ok

# The models: committed lib/bract.v against the committed tt Liberty (and the same text as the
# regenerated one but for the numbers), the regenerated one against the regenerated Liberty.
char-verilog: verilog
	@$(CHAR_PY)/check_verilog.py $(ROOT)/lib/bract.v $(ROOT)/lib/bract__$(CHAR_TT).lib \
	  --work $(CHAR_OUT)/verilog_check --same-as $(CHAR_VLOG)
	@$(CHAR_PY)/check_verilog.py $(CHAR_VLOG) $(BUILD)/lib/bract__$(CHAR_TT).lib \
	  --work $(CHAR_OUT)/verilog_check

# OpenSTA reads every committed Liberty without a warning and times every arc as the tables say.
char-sta:
	@$(CHAR_PY)/sta_check.py $(foreach k,$(CORNERS),$(ROOT)/lib/bract__$(k).lib) \
	  --work $(CHAR_OUT)/sta

# The regeneration gate's edge cases, from copies of the committed files.
char-edges:
	@$(CHAR_PY)/test_edges.py $(foreach k,$(CORNERS),$(ROOT)/lib/bract__$(k).lib) \
	  --work $(CHAR_OUT)/edges

# Ten times tighter simulator tolerances must give the same tables (extreme points), at every
# corner, on the first and the last cell of the declared list (the smallest and the largest of the
# central cells): every cell runs the same deck, and the deepest stacks are the hardest on it.
CONVERGE_CELLS = $(sort $(firstword $(CELLS)) $(lastword $(CELLS)))
char-converge:
	@$(KIT)
	@$(CHAR_PY)/convergence.py --cells $(CONVERGE_CELLS) --pex $(BUILD)/pex --work $(CHAR_OUT)/converge \
	  --jobs $(CHAR_JOBS)

# The characterization decks read each corner's section of the kit's models pruned to the
# subcircuits the cell uses (char/models.py): on INV_X1 it must give the numbers the kit's section
# gives, digit for digit, at every corner.
.PHONY: char-models
char-models: $(BUILD)/pex/INV_X1.spice
	@$(KIT)
	@$(CHAR_PY)/models.py --check --netlist $(BUILD)/pex/INV_X1.spice --work $(CHAR_OUT)/models_check

char-check: char-regen char-verilog char-sta char-edges

# The tie cells' DC and supply-ramp tests (char/tiecheck.py, limits char/tie.toml) on their extracted
# netlists, every corner; INV_X1's extraction gives the current a tied input draws.
.PHONY: tiecheck
tiecheck: $(foreach c,$(TIES) INV_X1,$(BUILD)/pex/$(c).spice)
	@$(KIT)
	@$(CHAR_PY)/tiecheck.py --cells $(TIES) --pex $(BUILD)/pex --work $(CHAR_OUT)/tiecheck

