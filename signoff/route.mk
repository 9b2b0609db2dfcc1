# The in-cell router's proof case: XOR2 from tests/cases/route/ (it must route and sign off, or
# its width figure be listed in UNMET.md), and the width table of the library's logic cells and the
# proof case (reports/widths.md).
# The proof case is not a library cell: not in CELLS, not characterised, not in lib/. A library
# cell is routed, DRC'd and LVS'd on its own schematic by the per-cell sign-off (signoff.mk);
# make route-proof-<C> of a logic cell runs a proof case's steps on cells/<C>.spice in build/route
# (the route proof's gate cases run NAND3_X1 so).
#   make route-proof       every proof case; make route-proof-<C> one (a proof case or a logic cell)
#       `bract cell` (signoff/widths.py run: one result per bract binary, netlist and template,
#       kept in build/route/runs), then signoff/route_signoff.sh: the cell sign-off of signoff.mk
#       in the case's own build folder (build/route/so/<C>, with MAG/CELLS/SO_SCHEM overridden,
#       TAP and fills beside it): Magic full DRC and the KLayout mr deck on TAP|C|TAP and on the
#       two-row array, flattened; LVS against the case's own netlist (the folder that
#       signoff/widths.py netlist names: tests/cases/route/ or cells/). bract's search stops by
#       counts (tech/sky130_hs.toml [route]); a case that does not route within them is a result,
#       not a crash: it passes only while RT_UNMET (UNMET.md) lists its width figure
#       (extract/figures.py --only). A bract that is killed (a crash, or a wall-clock limit from
#       outside) fails. RT (build/route) holds the results and the layouts.
#   make widths            build/route/widths.md, compared with the committed reports/widths.md
#   make widths-report     rewrite reports/widths.md from this run (to commit with the change that
#                          moved a width)
RT          ?= $(BUILD)/route
RT_CASES    := XOR2
RT_UNMET    ?= $(ROOT)/UNMET.md
RT_ENV       = PYTHONPATH=$(ROOT)/signoff:$(ROOT)/scripts RT_OUT=$(RT) BRACT=$(BRACT)

.PHONY: route-proof widths widths-report $(addprefix route-proof-,$(RT_CASES) $(CELLS))

route-proof: $(addprefix route-proof-,$(RT_CASES))

$(addprefix route-proof-,$(RT_CASES) $(CELLS)): route-proof-%: tool
	@$(KIT)
	@$(RT_ENV) $(PYTHON) $(SO)/widths.py run $* --status $(RT)/status
	@st=$(RT)/status/$*; if [ "$$(head -1 $$st)" = routed ]; then \
	  net=$$($(RT_ENV) $(PYTHON) $(SO)/widths.py netlist $*) && [ -n "$$net" ] \
	    || { echo "FAIL route-proof $*: no netlist from signoff/widths.py"; exit 1; }; \
	  BRACT=$(BRACT) MAKE="$(MAKE)" $(SO)/route_signoff.sh $(RT)/mag/$*.mag $(ROOT)/$$(dirname $$net) $(RT)/so/$* \
	    || { echo "FAIL route-proof $*: sign-off"; exit 1; }; \
	  echo "PASS route-proof $*: routed, both DRCs 0, LVS clean"; \
	elif [ "$$(head -1 $$st)" = noroute ] && why=$$(sed -n 2p $$st) && [ -n "$$why" ]; then \
	  $(RT_ENV) $(PYTHON) $(ROOT)/extract/figures.py --only "$* width" --unmet $(RT_UNMET) \
	    || { echo "FAIL route-proof $*: $$why; $(notdir $(RT_UNMET)) does not list its width figure"; exit 1; }; \
	  echo "PASS route-proof $*: $$why; listed in $(notdir $(RT_UNMET))"; \
	else \
	  echo "FAIL route-proof $*: $$st holds neither routed nor noroute and a reason"; exit 1; \
	fi

widths: tool
	@$(KIT)
	@$(RT_ENV) $(PYTHON) $(SO)/widths.py table -o $(RT)/widths.md
	@$(PYTHON) $(SO)/widths.py compare $(RT)/widths.md $(ROOT)/reports/widths.md

widths-report: tool
	@$(KIT)
	@$(RT_ENV) $(PYTHON) $(SO)/widths.py table -o $(ROOT)/reports/widths.md

# The width trade (extract/trade.py): the central cells whose width target is not met, the layout
# bract chooses against `bract cell --sites n+1`, extracted and simulated; reports/width_trade.md.
# The chosen layouts' extraction is the library's own (build/pex, `make pex`: one extraction per
# layout and run); only the wider layouts are extracted by trade.py.
#   make trade          build/trade/width_trade.md, compared with the committed reports/width_trade.md
#   make trade-report   rewrite reports/width_trade.md from this run (to commit with the change
#                       that moved a figure)
.PHONY: trade trade-report
TRADE_PEX = c=$$($(PYTHON) $(ROOT)/extract/trade.py cells) && [ -n "$$c" ] \
  || { echo "FAIL trade: trade.py names no cell"; exit 1; }; \
  $(MAKE) --no-print-directory $$(for x in $$c; do echo $(BUILD)/pex/$$x.spice; done)
trade: mags
	@$(KIT)
	@$(TRADE_PEX)
	@$(PYTHON) $(ROOT)/extract/trade.py run -o $(BUILD)/trade/width_trade.md --mag $(MAG) --pex $(BUILD)/pex
	@$(PYTHON) $(ROOT)/extract/trade.py compare $(BUILD)/trade/width_trade.md $(ROOT)/reports/width_trade.md

trade-report: mags
	@$(KIT)
	@$(TRADE_PEX)
	@$(PYTHON) $(ROOT)/extract/trade.py run -o $(ROOT)/reports/width_trade.md --mag $(MAG) --pex $(BUILD)/pex
