# Extraction area: parasitic netlists, functional simulation after extraction,
# the independent re-simulation bench (bench/ind) and the library report.
#   make pex      build/pex/<CELL>.spice (R+C, extresist) and <CELL>.conly.spice (C only)
#                 for each of $(CELLS) and $(TIES); the nearest hs cell of each logic cell in build/pex/kit/
#                 (extract/compare.py --pairs; comparison only)
#   make funcsim  extracted cells vs the Verilog model (lib/bract.v) at every corner,
#                 settled output swing (extract/funcsim.toml [swing])
#   make indep    independent re-simulation of lib/bract__*.lib (bench/ind)
#   make report   reports/library.md (every logic cell next to its hs cell, extract/compare.py)
#   make figures  the area's figures against UNMET.md
# Each phony target runs the kit check first, so it stops with `nokit:` even
# when its files are up to date.
FLOW_HOME ?= /opt/orfs/flow
PEX       := $(BUILD)/pex
KIT_GDS   := $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
# The nearest hs cell of each logic cell (its declaration, `*@ kit`), as CELL:HS_CELL pairs.
KIT_PAIRS := $(shell $(PYTHON) $(ROOT)/extract/compare.py --pairs)
ifeq ($(strip $(KIT_PAIRS)),)
$(error no hs cell for the logic cells: $(PYTHON) extract/compare.py --pairs)
endif
KIT_CELLS := $(foreach p,$(KIT_PAIRS),$(lastword $(subst :, ,$(p))))
PEX_NETS  := $(foreach c,$(CELLS) $(TIES),$(PEX)/$(c).spice)
KIT_NET   := $(foreach k,$(KIT_CELLS),$(PEX)/kit/$(k).spice)
PEX_DEPS  := $(ROOT)/extract/pex.py $(ROOT)/extract/pex.tcl $(ROOT)/extract/extcaps.py $(ROOT)/signoff/run_magic.sh \
             $(ROOT)/scripts/spicenet.py
# The committed Liberty of every corner; CORNERS (char/char.mk) is read from char/corners.toml.
CORNER_LIBS = $(foreach k,$(CORNERS),$(ROOT)/lib/bract__$(k).lib)

.PHONY: pex pex-nets funcsim indep report figures
# The cells and the hs cells are extracted JOBS at a time (pex.py: each cell in OUT/work/<CELL>).
pex:
	@$(KIT)
	@$(JMAKE) pex-nets

pex-nets: $(PEX_NETS) $(KIT_NET)

$(PEX_NETS): $(PEX)/%.spice: $(MAG)/%.mag $(ROOT)/cells/%.spice $(PEX_DEPS)
	@$(KIT)
	$(PYTHON) $(ROOT)/extract/pex.py $* --src $(MAG) --out $(PEX) --schematic $(ROOT)/cells/$*.spice

# An hs cell's pins are those of our cell it stands next to (compare.py --kit-ports).
$(KIT_NET): $(PEX)/kit/%.spice: $(PEX_DEPS)
	@$(KIT)
	@test -f $(KIT_GDS) || { echo "nokit: $(KIT_GDS) is missing (FLOW_HOME=$(FLOW_HOME))"; exit 3; }
	$(PYTHON) $(ROOT)/extract/pex.py $* --src $(KIT_GDS) --out $(PEX)/kit \
	  --ports "$$($(PYTHON) $(ROOT)/extract/compare.py --kit-ports $*)"

funcsim: $(PEX_NETS)
	@$(KIT)
	$(PYTHON) $(ROOT)/extract/funcsim.py --cells $(CELLS) --pex $(PEX) --jobs $(JOBS)

# The bench extracts the layouts itself (bench/ind/extract.tcl), from the .mag files.
indep: $(foreach c,$(CELLS),$(MAG)/$(c).mag)
	@$(KIT)
	$(PYTHON) $(ROOT)/bench/ind/indep.py $(CORNER_LIBS)

report: $(PEX_NETS) $(KIT_NET)
	@$(KIT)
	$(PYTHON) $(ROOT)/extract/report.py -o $(ROOT)/reports/library.md

# figures reads INV_X1's delay from the library bench (both corners; report reuses the run)
figures: $(PEX_NETS) $(KIT_NET)
	@$(KIT)
	$(PYTHON) $(ROOT)/extract/figures.py
