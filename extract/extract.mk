# Extraction area: parasitic netlists, functional simulation after extraction,
# the independent re-simulation bench (bench/ind) and the INV_X1 report.
#   make pex      build/pex/<CELL>.spice (R+C) and <CELL>.conly.spice (C only)
#                 for each of $(CELLS), and the kit's inv_1 in build/pex/kit/
#   make funcsim  extracted cells vs the Verilog model at every corner, swing at 0.3 V
#   make indep    independent re-simulation of every Liberty entry type (bench/ind)
#   make report   reports/inv_x1.md
FLOW_HOME ?= /opt/orfs/flow
PEX       := $(BUILD)/pex
KIT_GDS   := $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
KIT_INV   := sky130_fd_sc_hs__inv_1
KIT_PINS  := A Y VPWR VGND VPB VNB
PEX_NETS  := $(foreach c,$(CELLS),$(PEX)/$(c).spice)
KIT_NET   := $(PEX)/kit/$(KIT_INV).spice
PEX_DEPS  := $(ROOT)/extract/pex.py $(ROOT)/extract/pex.tcl
CORNER_LIBS := $(foreach k,tt_025C_1v80 ss_100C_1v60 tt_025C_0v30,$(ROOT)/lib/bract__$(k).lib)

.PHONY: pex funcsim indep report
pex: $(PEX_NETS) $(KIT_NET)

$(PEX_NETS): $(PEX)/%.spice: $(MAG)/%.mag $(ROOT)/cells/%.spice $(PEX_DEPS)
	@$(KIT)
	$(PYTHON) $(ROOT)/extract/pex.py $* --src $(MAG) --out $(PEX) --schematic $(ROOT)/cells/$*.spice

$(KIT_NET): $(PEX_DEPS)
	@$(KIT)
	@test -f $(KIT_GDS) || { echo "nokit: $(KIT_GDS) is missing (FLOW_HOME=$(FLOW_HOME))"; exit 3; }
	$(PYTHON) $(ROOT)/extract/pex.py $(KIT_INV) --src $(KIT_GDS) --out $(PEX)/kit --ports "$(KIT_PINS)"

funcsim: $(PEX_NETS)
	$(PYTHON) $(ROOT)/extract/funcsim.py --cells $(CELLS) --pex $(PEX)

indep: $(PEX_NETS)
	$(PYTHON) $(ROOT)/bench/ind/indep.py --pex $(PEX) $(CORNER_LIBS)

report: $(PEX)/INV_X1.spice $(KIT_NET)
	$(PYTHON) $(ROOT)/extract/report.py --pex $(PEX) --kit-net $(KIT_NET) -o $(ROOT)/reports/inv_x1.md
