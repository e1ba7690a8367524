# Functional simulation and side-by-side figures of every cell (scripts/sim, scripts/figures).
#   make sim             ngspice on $(LIBREF)/spice/<cell>.pex.spice against cells/<cell>/<cell>.v at the
#                        spec's typical and slow corners; reports $(BUILD)/signoff/sim/<cell>_<corner>.md,
#                        a .pass stamp only when every state and toggle is right (the target fails otherwise)
#   make figures         <cell> and its kit peer on the same bench at the typical corner:
#                        $(BUILD)/signoff/figures/<cell>.md (report), $(LIBREF)/doc/<cell>.md (datasheet),
#                        $(BUILD)/signoff/figures/FIGURES-PENDING.md (the list with regenerated rows)
#   make update-figures  copy the regenerated reports to reports/ and the rows to FIGURES-PENDING.md (to be committed)
SIM_DIR     := $(BUILD)/signoff/sim
FIG_DIR     := $(BUILD)/signoff/figures
SIM_CORNERS := $(shell tclsh $(ROOT)/scripts/spec.tcl typical) $(shell tclsh $(ROOT)/scripts/spec.tcl slow)
FIG_CORNER  := $(shell tclsh $(ROOT)/scripts/spec.tcl typical)
SIM_BENCH   := $(ROOT)/scripts/sim/bench.tcl $(ROOT)/spec/signoff.tcl $(MODELS)
SIM_DEPS    := $(SIM_BENCH) $(ROOT)/scripts/sim/run_sim.tcl
FIG_MEASURE := $(SIM_BENCH) $(ROOT)/scripts/figures/measure.tcl
FIG_REPORT  := $(SIM_BENCH) $(ROOT)/scripts/figures/figlib.tcl $(ROOT)/scripts/figures/report.tcl
FIG_PENDING := $(SIM_BENCH) $(ROOT)/scripts/figures/figlib.tcl $(ROOT)/scripts/figures/pending.tcl
# the kit cell a cell is measured beside (kit_peer of cells/<cell>/function.tcl) and its kit library
sim_peer    = $(shell echo 'source $(ROOT)/cells/$(1)/function.tcl; if {[dict exists $$cell kit_peer]} {puts [dict get $$cell kit_peer]}' | tclsh)
sim_kitlib  = $(firstword $(subst __, ,$(1)))
# the name of the kit peer's figures: the peer, or <peer>_row<N> for a cell measured beside a row of N
sim_peertag = $(shell echo 'source $(ROOT)/scripts/figures/figlib.tcl; puts [figlib::peer_tag [bench::cell_info $(1)]]' | ROOT=$(ROOT) tclsh)
sim_row     = $(shell echo 'source $(ROOT)/cells/$(1)/function.tcl; puts [dict exists $$cell kit_peer_row]' | tclsh)
# the cells that have a kit peer get figures
FIG_CELLS   := $(foreach c,$(CELLS),$(if $(call sim_peer,$(c)),$(c)))

BUILD_TARGETS += sim figures
.PHONY: sim figures update-figures sim-cells figure-cells
sim: $(foreach c,$(CELLS),$(foreach k,$(SIM_CORNERS),$(SIM_DIR)/$(c)_$(k).pass))
figures: $(foreach c,$(FIG_CELLS),$(FIG_DIR)/$(c).md $(LIBREF)/doc/$(c).md) $(FIG_DIR)/FIGURES-PENDING.md
sim-cells:
	@echo $(CELLS)
figure-cells:
	@echo $(FIG_CELLS)

define SIM_CELL_CORNER
$(SIM_DIR)/$(1)_$(2).pass: $(LIBREF)/spice/$(1).pex.spice $(ROOT)/cells/$(1)/$(1).v $(ROOT)/cells/$(1)/function.tcl $(SIM_DEPS)
	@rm -f $$@
	tclsh $(ROOT)/scripts/sim/run_sim.tcl -cell $(1) -corner $(2) -netlist $$< -model $(ROOT)/cells/$(1)/$(1).v \
		-dir $(WORK)/sim/$(1)_$(2) -report $(SIM_DIR)/$(1)_$(2).md
	@touch $$@
endef
$(foreach c,$(CELLS),$(foreach k,$(SIM_CORNERS),$(eval $(call SIM_CELL_CORNER,$(c),$(k)))))

define FIG_CELL
$(FIG_DIR)/$(1).tcl: $(LIBREF)/spice/$(1).pex.spice $(ROOT)/cells/$(1)/$(1).mag $(ROOT)/cells/$(1)/function.tcl $(FIG_MEASURE)
	tclsh $(ROOT)/scripts/figures/measure.tcl -cell $(1) -netlist $$< -subckt $(1) -corner $(FIG_CORNER) \
		-mag $(ROOT)/cells/$(1)/$(1).mag -dir $(WORK)/figures/$(1) -out $$@

$(FIG_DIR)/$(1).md: $(FIG_DIR)/$(1).tcl $(FIG_DIR)/kit/$(3).tcl $(ROOT)/cells/$(1)/$(1).v $(ROOT)/cells/$(1)/function.tcl $(FIG_REPORT)
	tclsh $(ROOT)/scripts/figures/report.tcl -cell $(1) -fig $$< -kit $(FIG_DIR)/kit/$(3).tcl -report $$@ \
		-datasheet $(LIBREF)/doc/$(1).md -model $(ROOT)/cells/$(1)/$(1).v -truthdir $(WORK)/figures/$(1)/truth

$(LIBREF)/doc/$(1).md: $(FIG_DIR)/$(1).md
	@test -f $$@

# the kit peer (or a row of it), measured once with the pins of the first cell that names it
ifeq ($$(filter $(FIG_DIR)/kit/$(3).tcl,$$(FIG_KIT_DONE)),)
FIG_KIT_DONE += $(FIG_DIR)/kit/$(3).tcl
$(FIG_DIR)/kit/$(3).tcl: $(BUILD)/kitref/$(2).pex.spice $(ROOT)/cells/$(1)/function.tcl $(FIG_MEASURE)
	tclsh $(ROOT)/scripts/figures/measure.tcl -cell $(1) -netlist $$< -subckt $(2) -corner $(FIG_CORNER) \
		-lef $(KIT)/libs.ref/$(call sim_kitlib,$(2))/lef/$(call sim_kitlib,$(2)).lef -dir $(WORK)/figures/kit/$(3) \
		-row $(4) -out $$@
endif
endef
$(foreach c,$(FIG_CELLS),$(eval $(call FIG_CELL,$(c),$(call sim_peer,$(c)),$(call sim_peertag,$(c)),$(call sim_row,$(c)))))

# the `not built` rows from the request's items (spec/request_items.tcl), whose evidence is spread over
# the tree: remade on every run (under a second)
$(FIG_DIR)/FIGURES-PENDING.md: $(ROOT)/FIGURES-PENDING.md $(FIG_PENDING) $(ROOT)/scripts/figures/items.tcl \
		$(ROOT)/spec/request_items.tcl FORCE \
		$(foreach c,$(FIG_CELLS),$(FIG_DIR)/$(c).tcl $(FIG_DIR)/kit/$(call sim_peertag,$(c)).tcl $(ROOT)/cells/$(c)/function.tcl)
	@mkdir -p $(FIG_DIR)
	cp $(ROOT)/FIGURES-PENDING.md $@.tmp
	tclsh $(ROOT)/scripts/figures/items.tcl update -pending $@.tmp -cells "$(CELLS)"
	tclsh $(ROOT)/scripts/figures/pending.tcl -pending $@.tmp -figdir $(FIG_DIR) $(FIG_CELLS)
	@mv $@.tmp $@
.PHONY: FORCE
FORCE:

update-figures: figures
	@mkdir -p $(ROOT)/reports
	@for c in $(FIG_CELLS); do cp $(FIG_DIR)/$$c.md $(ROOT)/reports/$$c.md && echo "$(ROOT)/reports/$$c.md updated"; done
	@cp $(FIG_DIR)/FIGURES-PENDING.md $(ROOT)/FIGURES-PENDING.md && echo "$(ROOT)/FIGURES-PENDING.md rows updated"
