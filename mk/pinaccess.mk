# Pin access of every cell: OpenROAD's own pin-access analysis (the detailed router's `pin_access`) on a
# small test placement of each cell from LEF, on the flow's sky130hd tracks and routing layers, and the
# met1 use of each cell beside its kit peer (scripts/openroad/).
#   make pinaccess         $(BUILD)/signoff/pinaccess/<cell>.txt (gate report) and <cell>.pass (only when
#                          every signal pin has the spec's pinaccess min_points access points in every
#                          orientation), kit/<peer>.pa, and pin_access.md (every cell beside its kit peer)
#   make update-pinaccess  copy pin_access.md to reports/ (to be committed)
#   make pinaccess-cells   the cells checked (the Makefile's CELLS)
FLOW_HOME    ?= /opt/orfs/flow
PA_DIR       := $(BUILD)/signoff/pinaccess
PA_WORK      := $(WORK)/pinaccess
PA_SCRIPTS   := $(ROOT)/scripts/openroad
PA_PLATFORM  := $(FLOW_HOME)/platforms/sky130hd
PA_KITLEF    := $(PA_PLATFORM)/lef/sky130_fd_sc_hd_merged.lef
# the signal routing layers as the platform's config.mk sets them (MIN_ROUTING_LAYER-MAX_ROUTING_LAYER)
PA_LAYERS    := $(shell awk '$$2=="MIN_ROUTING_LAYER"{a=$$4} $$2=="MAX_ROUTING_LAYER"{b=$$4} END{if(a!=""&&b!="")print a "-" b}' $(PA_PLATFORM)/config.mk 2>/dev/null)
PA_NEIGHBORS := $(shell tclsh $(ROOT)/scripts/spec.tcl pinaccess neighbors)
PA_ORIENTS   := $(shell tclsh $(ROOT)/scripts/spec.tcl pinaccess orients)
PA_KITORIENTS := $(shell tclsh $(ROOT)/scripts/spec.tcl pinaccess kit_orients)
PA_DEPS      := $(PA_SCRIPTS)/pin_access.tcl $(ROOT)/spec/signoff.tcl $(PA_KITLEF) $(PA_PLATFORM)/make_tracks.tcl \
	$(PA_PLATFORM)/config.mk
PA_LIB       := $(PA_SCRIPTS)/pa_lib.tcl $(ROOT)/spec/signoff.tcl
# the kit cell a cell is measured beside (kit_peer of cells/<cell>/function.tcl), empty when none
pa_peer = $(shell echo 'source $(ROOT)/cells/$(1)/function.tcl; if {[dict exists $$cell kit_peer]} {puts [dict get $$cell kit_peer]}' | tclsh)
PA_PEERS     := $(sort $(foreach c,$(CELLS),$(call pa_peer,$(c))))

# one OpenROAD run (one core): $(1) cell, $(2) LEF files, $(3) orientations, $(4) result file
pa_run = mkdir -p $(PA_WORK) $(dir $(4)) && test -n "$(PA_LAYERS)" && \
	env CELL=$(1) LEFS="$(2)" PLATFORM=$(PA_PLATFORM) LAYERS=$(PA_LAYERS) NEIGHBORS="$(PA_NEIGHBORS)" \
	ORIENTS="$(3)" OUT=$(4) openroad -no_init -no_splash -exit -threads 1 $(PA_SCRIPTS)/pin_access.tcl \
	</dev/null >$(PA_WORK)/$(1).log 2>&1 \
	|| { tail -n 20 $(PA_WORK)/$(1).log >&2; echo "pinaccess: $(1) failed, log $(PA_WORK)/$(1).log" >&2; exit 1; }

BUILD_TARGETS += pinaccess
.PHONY: pinaccess update-pinaccess pinaccess-cells
pinaccess: $(CELLS:%=$(PA_DIR)/%.pass) $(PA_DIR)/pin_access.md
pinaccess-cells:
	@echo $(CELLS)

$(CELLS:%=$(PA_DIR)/%.pa): $(PA_DIR)/%.pa: $(LIBREF)/lef/%.lef $(PA_DEPS) | $(DEPS_STAMP)
	@$(call pa_run,$*,$<,$(PA_ORIENTS),$@)

# the gate: a .pass stamp only when the verdict passes; the report stays beside it either way
$(CELLS:%=$(PA_DIR)/%.pass): $(PA_DIR)/%.pass: $(PA_DIR)/%.pa $(PA_SCRIPTS)/pin_verdict.tcl $(PA_LIB)
	@rm -f $@
	@tclsh $(PA_SCRIPTS)/pin_verdict.tcl $< $(PA_DIR)/$*.txt >/dev/null || \
	  { grep '^FAIL' $(PA_DIR)/$*.txt >&2; echo "pinaccess: $* fails the pin-access gate, see $(PA_DIR)/$*.txt" >&2; exit 1; }
	@cp $(PA_DIR)/$*.txt $@

$(PA_PEERS:%=$(PA_DIR)/kit/%.pa): $(PA_DIR)/kit/%.pa: $(PA_DEPS) | $(DEPS_STAMP)
	@$(call pa_run,$*,,$(PA_KITORIENTS),$@)

$(PA_DIR)/pin_access.md: $(CELLS:%=$(PA_DIR)/%.pa) $(PA_PEERS:%=$(PA_DIR)/kit/%.pa) $(PA_SCRIPTS)/pin_report.tcl $(PA_LIB) \
		$(foreach c,$(CELLS),$(ROOT)/cells/$(c)/function.tcl)
	tclsh $(PA_SCRIPTS)/pin_report.tcl $@ $(foreach c,$(CELLS),$(PA_DIR)/$(c).pa:$(if $(call pa_peer,$(c)),$(PA_DIR)/kit/$(call pa_peer,$(c)).pa))

update-pinaccess: $(PA_DIR)/pin_access.md
	@mkdir -p $(ROOT)/reports
	@cp $< $(ROOT)/reports/pin_access.md && echo "$(ROOT)/reports/pin_access.md updated"
