# Sign-off: GDS, arrays, Magic + KLayout DRC, LVS, LEF, damage suite, kit XOR.
# Scripts take paths and the top cell as arguments; the BLOCK area reuses drc_magic.sh and
# drc_klayout.sh on its merged GDS. Every check prints its evidence and fails on a parsed count.
# Override MAG/CELLS/TIES/PHYS/SO_TAPCELL/SO_SCHEM to run the machinery on other cells (e.g. kit
# cells in a run folder); nothing here writes outside $(BUILD). SO_CELLS: the cells with signal
# pins, the logic cells and the tie cells, each signed off alike. Variables are SO_-prefixed: all
# fragments share one make namespace.
SO        := $(ROOT)/signoff
SO_GDSDIR   := $(BUILD)/gds
SO_OUT      := $(BUILD)/signoff
SO_ARRAYS   := $(SO_OUT)/arrays
SO_TAPCELL  ?= TAP
SO_FILLS    ?= $(filter-out $(SO_TAPCELL),$(PHYS))
SO_SCHEM    ?= $(ROOT)/cells
SO_CELLS     = $(CELLS) $(TIES)
SO_LIBNAME  ?= bract
SO_GDSLIB   := $(SO_GDSDIR)/$(SO_LIBNAME).gds
SO_LEF_OUT  := $(BUILD)/lib/$(SO_LIBNAME).lef
SO_LEF_REF  := $(ROOT)/lib/$(SO_LIBNAME).lef
SO_ARRAY_N  ?= 3
SO_KIT_GDS  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
              $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
SO_ENV      := PYTHON=$(PYTHON) PYTHONPATH=$(SO):$(ROOT)/scripts
SO_LEF_ARGS = --gds $(SO_GDSDIR) --schem $(SO_SCHEM) --tap $(SO_TAPCELL) $(SO_CELLS) --phys $(PHYS)
# The LEF roles gate reads the pin directions from the committed Liberty files (every corner).
SO_LIBS    ?= $(sort $(wildcard $(ROOT)/lib/$(SO_LIBNAME)__*.lib))

LIB_VIEWS   += $(SO_LEF_OUT)

.PHONY: gds arrays lef lef-check drc lvs ties signoff damage xor xor-control \
        $(addprefix drc-,$(SO_CELLS) FILL) $(addprefix lvs-,$(SO_CELLS) $(PHYS))

# One GDS per cell and the library GDS, from build/mag; gds.sh writes them together, the
# library GDS stands for all. The phony targets check the kit even when the files are fresh.
gds: $(SO_GDSLIB)
	@$(KIT)

$(SO_GDSLIB): $(foreach c,$(SO_CELLS) $(PHYS),$(MAG)/$(c).mag) \
              $(addprefix $(SO)/,gds.sh gds.tcl common.tcl run_magic.sh gdslib.py)
	@$(KIT)
	@$(SO_ENV) $(SO)/gds.sh $(MAG) $(SO_GDSDIR) $(SO_LIBNAME) $(SO_CELLS) $(PHYS)

# TAP|C|TAP, C x SO_ARRAY_N in two rows sharing the rail, and the fill array; .mag and .gds.
# `make arrays` builds them every time (the plan's check); a build that finished leaves
# arrays.ok. drc-<C>, ties and damage take the arrays as built while arrays.ok is newer than
# every .mag and script, so that the per-cell DRCs (run side by side by tests/run.py) neither
# build them again, one build per cell, nor empty the folder under each other.
SO_ARRAYS_OK := $(SO_ARRAYS)/arrays.ok
define SO_ARRAYS_BUILD
	@$(KIT)
	@rm -rf $(SO_ARRAYS); mkdir -p $(SO_ARRAYS)
	@BRACT_MAG=$(MAG) BRACT_TAP=$(SO_TAPCELL) BRACT_CELLS="$(SO_CELLS)" BRACT_FILLS="$(SO_FILLS)" \
	  BRACT_OUT=$(SO_ARRAYS) BRACT_N=$(SO_ARRAY_N) $(SO)/run_magic.sh $(SO)/arrays.tcl > $(SO_ARRAYS)/arrays.log 2>&1; \
	  grep -E '^(ARRAY|BRACT_ERROR)' $(SO_ARRAYS)/arrays.log; \
	  grep -q '^ARRAYS_DONE' $(SO_ARRAYS)/arrays.log || { echo "FAIL arrays: Magic did not build them (log $(SO_ARRAYS)/arrays.log)"; exit 1; }
	@touch $(SO_ARRAYS_OK)
endef
arrays:
	$(SO_ARRAYS_BUILD)

$(SO_ARRAYS_OK): $(foreach c,$(CELLS) $(PHYS),$(MAG)/$(c).mag) $(addprefix $(SO)/,arrays.tcl common.tcl run_magic.sh)
	$(SO_ARRAYS_BUILD)

# Both DRCs on the arrays of one logic or tie cell (drc-FILL: the fill array), in the cell's own folder.
$(addprefix drc-,$(SO_CELLS) FILL): drc-%: $(SO_ARRAYS_OK)
	@ok=0; for a in $(if $(filter FILL,$*),FILL__array,$*__tcell $*__array); do \
	  $(SO_ENV) $(SO)/drc_magic.sh $(SO_ARRAYS)/$$a.gds $$a $(SO_OUT)/drc/$*/$$a.magic.log || ok=1; \
	  $(SO_ENV) $(SO)/drc_klayout.sh $(SO_ARRAYS)/$$a.gds $$a $(SO_OUT)/drc/$*/$$a.lyrdb || ok=1; \
	done; exit $$ok

drc: $(addprefix drc-,$(SO_CELLS) FILL)

# LVS of one cell against cells/<C>.spice (device-less cells by lvs_phys.py), in the cell's own
# folder (Magic writes its .ext files where it extracts).
$(addprefix lvs-,$(SO_CELLS) $(PHYS)): lvs-%:
	@$(SO_ENV) $(SO)/lvs.sh $(MAG)/$*.mag $* $(SO_SCHEM)/$*.spice $(SO_OUT)/lvs/$*

# The taps' ties where they act: every logic and tie cell in every array sees VPB=VPWR, VNB=VGND.
ties: $(SO_ARRAYS_OK)
	@$(SO_ENV) $(SO)/ties.sh $(SO_ARRAYS) $(SO_OUT)/ties $(SO_ARRAY_N) $(words $(SO_FILLS)) $(SO_CELLS)

lvs: $(addprefix lvs-,$(SO_CELLS) $(PHYS)) ties

# The cell LEF into build/lib; `make lef-check` compares it with lib/ and checks its pins.
lef: $(SO_LEF_OUT)
	@$(KIT)

$(SO_LEF_OUT): $(SO_GDSLIB) $(foreach c,$(SO_CELLS) $(PHYS),$(SO_SCHEM)/$(c).spice) \
               $(addprefix $(SO)/,lef.py layers.py) $(ROOT)/scripts/spicenet.py $(ROOT)/tech/sky130_hs.toml
	@$(KIT)
	@$(SO_ENV) $(PYTHON) $(SO)/lef.py write $@ $(SO_LEF_ARGS)

lef-check: lef
	@$(SO_ENV) $(PYTHON) $(SO)/lef.py check $(SO_LEF_OUT) --ref $(SO_LEF_REF) --lib $(SO_LIBS) $(SO_LEF_ARGS)

signoff: gds drc lvs lef-check

# Damaged copies in build/signoff/damage, each caught by the named check for the named reason.
damage: gds $(SO_ARRAYS_OK) lef
	@$(SO_ENV) MAG=$(MAG) SCHEM=$(SO_SCHEM) TAPCELL=$(SO_TAPCELL) CELLS="$(SO_CELLS)" PHYS="$(PHYS)" \
	  GDSDIR=$(SO_GDSDIR) LEF=$(SO_LEF_OUT) LIBS="$(SO_LIBS)" ARRAYS=$(SO_ARRAYS) KIT_GDS="$(SO_KIT_GDS)" \
	  OUT=$(SO_OUT)/damage $(SO)/damage.sh

xor: gds
	@$(KIT)
	@$(SO_ENV) $(PYTHON) $(SO)/xor.py --ours $(SO_GDSDIR) $(SO_CELLS) $(PHYS) --kit $(SO_KIT_GDS)

xor-control:
	@$(KIT)
	@$(SO_ENV) $(PYTHON) $(SO)/xor.py --control sky130_fd_sc_hs__inv_1 --kit $(SO_KIT_GDS)
	@$(SO_ENV) $(PYTHON) $(SO)/xor.py --control sky130_fd_sc_hs__inv_1 --shift 1.25 0.5 --kit $(SO_KIT_GDS)

# The XOR verdict's cases (damage.sh xor-*): copies of a kit cell changed on chosen layers, and our
# GDS folder without one cell. SO_XOR_CASES picks some.
SO_XOR_CASES ?= xor-layer-none xor-layer-diff xor-layer-poly xor-layer-li1 xor-layer-met1 \
                xor-layer-li1-area xor-all-but-li1 xor-missing-gds
.PHONY: xor-damage
xor-damage: gds
	@$(KIT)
	@$(SO_ENV) CELLS="$(SO_CELLS)" PHYS="$(PHYS)" GDSDIR=$(SO_GDSDIR) KIT_GDS="$(SO_KIT_GDS)" \
	  OUT=$(SO_OUT)/damage $(SO)/damage.sh $(SO_XOR_CASES)

# The mixed abutment array (abut.tcl): every ordered pair of TAP, $(SO_CELLS) (logic and tie cells) and the fills side by
# side, each beside its own FN mirror on both sides, TAP every <= tap_distance, in two rows
# sharing the rail; both DRCs on it, flattened. abut-damage: the template cases of
# tests/cases/signoff/abut_tech_cases.txt (SO_ABUT_CASES picks some; empty = all).
SO_ABUT       := $(SO_OUT)/abut
SO_ABUT_CASES ?=
.PHONY: abut abut-damage
abut:
	@$(KIT)
	@rm -rf $(SO_ABUT)
	@$(SO_ENV) $(SO)/abut.sh $(MAG) $(SO_ABUT) $(SO_TAPCELL) "$(SO_CELLS)" "$(SO_FILLS)"

abut-damage:
	@$(SO_ENV) CELLS="$(SO_CELLS)" PHYS="$(PHYS)" TAPCELL=$(SO_TAPCELL) BRACT=$(BRACT) \
	  OUT=$(SO_OUT)/abut_damage $(SO)/abut_damage.sh $(SO_ABUT_CASES)
