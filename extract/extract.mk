# Extraction area: parasitic netlists, functional simulation after extraction,
# the independent re-simulation bench (bench/ind) and the INV_X1 report.
#   make pex      build/pex/<CELL>.spice (R+C, extresist) and <CELL>.conly.spice (C only)
#                 for each of $(CHAR_CELLS); the kit's inv_1 in build/pex/kit/ (comparison only)
#   make funcsim  extracted cells vs the Verilog model (lib/bract.v) at every corner,
#                 settled output swing (extract/funcsim.toml [swing])
#   make indep    independent re-simulation of lib/bract__*.lib (bench/ind)
#   make report   reports/inv_x1.md
#   make figures  the area's figures against UNMET.md
# Each phony target runs the kit check first, so it stops with `nokit:` even
# when its files are up to date.
FLOW_HOME ?= /opt/orfs/flow
PEX       := $(BUILD)/pex
KIT_GDS   := $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
KIT_INV   := sky130_fd_sc_hs__inv_1
KIT_PINS  := A Y VPWR VGND VPB VNB
PEX_NETS  := $(foreach c,$(CHAR_CELLS),$(PEX)/$(c).spice)
KIT_NET   := $(PEX)/kit/$(KIT_INV).spice
PEX_DEPS  := $(ROOT)/extract/pex.py $(ROOT)/extract/pex.tcl $(ROOT)/signoff/run_magic.sh \
             $(ROOT)/scripts/spicenet.py
# The committed Liberty of every corner; CORNERS (char/char.mk) is read from char/corners.toml.
CORNER_LIBS = $(foreach k,$(CORNERS),$(ROOT)/lib/bract__$(k).lib)

.PHONY: pex funcsim indep report figures
pex: $(PEX_NETS) $(KIT_NET)
	@$(KIT)

$(PEX_NETS): $(PEX)/%.spice: $(MAG)/%.mag $(ROOT)/cells/%.spice $(PEX_DEPS)
	@$(KIT)
	$(PYTHON) $(ROOT)/extract/pex.py $* --src $(MAG) --out $(PEX) --schematic $(ROOT)/cells/$*.spice

$(KIT_NET): $(PEX_DEPS)
	@$(KIT)
	@test -f $(KIT_GDS) || { echo "nokit: $(KIT_GDS) is missing (FLOW_HOME=$(FLOW_HOME))"; exit 3; }
	$(PYTHON) $(ROOT)/extract/pex.py $(KIT_INV) --src $(KIT_GDS) --out $(PEX)/kit --ports "$(KIT_PINS)"

funcsim: $(PEX_NETS)
	@$(KIT)
	$(PYTHON) $(ROOT)/extract/funcsim.py --cells $(CHAR_CELLS) --pex $(PEX)

indep: $(PEX_NETS)
	@$(KIT)
	$(PYTHON) $(ROOT)/bench/ind/indep.py --pex $(PEX) $(CORNER_LIBS)

report: $(PEX)/INV_X1.spice $(KIT_NET)
	@$(KIT)
	$(PYTHON) $(ROOT)/extract/report.py -o $(ROOT)/reports/inv_x1.md

figures: $(PEX)/INV_X1.spice $(KIT_NET)
	@$(KIT)
	$(PYTHON) $(ROOT)/extract/figures.py
