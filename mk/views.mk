# Views of every cell (LEF, LVS netlist, CDL, netlist with parasitic C), the kit's reference cells
# extracted by the same script, and the sign-off: Netgen LVS with a device count, KLayout XOR against
# the kit, LEF check (pins on their shapes, SIZE, committed LEF = regenerated LEF).
#   make views          LEF, spice, cdl, pex of $(CELLS) and `kitref`
#   make kitref         $(BUILD)/kitref/<kit cell>.pex.spice
#   make lvs            sign-off reports in $(BUILD)/signoff/lvs/ (fails if a check fails)
#   make update-views   copy the regenerated LEFs to views/lef/ (to be committed)
VIEWS_CELLDIR ?= $(ROOT)/cells
VIEWS_LEFDIR  ?= $(ROOT)/views/lef
VIEWS_WORK    := $(WORK)/views
VIEWS_SIGNOFF := $(BUILD)/signoff/lvs
VIEWS_KITLIB  := $(KIT)/libs.ref/sky130_fd_sc_hd
VIEWS_KITGDS  := $(VIEWS_KITLIB)/gds/sky130_fd_sc_hd.gds
# the kit cells the Vadda cells are measured beside (kit_peer of each cells/<cell>/function.tcl)
KITREF_CELLS  := $(sort $(foreach c,$(CELLS),$(call sim_peer,$(c))))
VIEWS_SCRIPTS := $(ROOT)/scripts
VIEWS_SPEC    := $(ROOT)/spec/signoff.tcl

# run one Magic script with its log in $(VIEWS_WORK); $(1) script, $(2) log, then env assignments in $(3)
views_magic = mkdir -p $(dir $(2)) && env $(3) $(MAGIC) $(VIEWS_SCRIPTS)/magic/$(1).tcl </dev/null >$(2) 2>&1 \
	|| { tail -n 20 $(2) >&2; echo "views: $(1).tcl failed, log $(2)" >&2; exit 1; }

VIEWS_OUT := $(foreach c,$(CELLS),$(LIBREF)/lef/$(c).lef $(LIBREF)/spice/$(c).spice \
	$(LIBREF)/cdl/$(c).cdl $(LIBREF)/spice/$(c).pex.spice)
KITREF_OUT := $(KITREF_CELLS:%=$(BUILD)/kitref/%.pex.spice)
LVS_OUT := $(foreach c,$(CELLS),$(VIEWS_SIGNOFF)/$(c).lvs.pass $(VIEWS_SIGNOFF)/$(c).xor.pass \
	$(VIEWS_SIGNOFF)/$(c).lef.pass)

BUILD_TARGETS += views lvs
.PHONY: views kitref lvs update-views
views: $(VIEWS_OUT) kitref
kitref: $(KITREF_OUT)
lvs: $(LVS_OUT)

define VIEWS_CELL_RULES
$(LIBREF)/lef/$(1).lef: $(VIEWS_CELLDIR)/$(1)/$(1).mag $(VIEWS_SCRIPTS)/magic/lef.tcl $(VIEWS_SPEC) | $(DEPS_STAMP)
	@$$(call views_magic,lef,$(VIEWS_WORK)/$(1)/lef.log,MAG=$$< OUT=$$@.tmp.lef)
	@mv $$@.tmp.lef $$@

$(LIBREF)/spice/$(1).spice: $(VIEWS_CELLDIR)/$(1)/$(1).mag $(VIEWS_SCRIPTS)/magic/extract_lvs.tcl | $(DEPS_STAMP)
	@$$(call views_magic,extract_lvs,$(VIEWS_WORK)/$(1)/lvs.log,MAG=$$< OUT=$$@.tmp EXTDIR=$(VIEWS_WORK)/$(1)/lvs)
	@mv $$@.tmp $$@

$(LIBREF)/cdl/$(1).cdl: $(LIBREF)/spice/$(1).spice $(VIEWS_CELLDIR)/$(1)/function.tcl $(VIEWS_SCRIPTS)/magic/cdl.tcl
	@tclsh $(VIEWS_SCRIPTS)/magic/cdl.tcl $$< $(VIEWS_CELLDIR)/$(1)/function.tcl $$@.tmp && mv $$@.tmp $$@

$(LIBREF)/spice/$(1).pex.spice: $(VIEWS_CELLDIR)/$(1)/$(1).mag $(VIEWS_SCRIPTS)/magic/extract_pex.tcl | $(DEPS_STAMP)
	@$$(call views_magic,extract_pex,$(VIEWS_WORK)/$(1)/pex.log,MAG=$$< OUT=$$@.tmp EXTDIR=$(VIEWS_WORK)/$(1)/pex)
	@mv $$@.tmp $$@

# sign-off: a .pass stamp is written only when the check passes; its report stays beside it either way
$(VIEWS_SIGNOFF)/$(1).lvs.pass: $(LIBREF)/spice/$(1).spice $(VIEWS_CELLDIR)/$(1)/$(1).spice \
		$(VIEWS_CELLDIR)/$(1)/function.tcl $(VIEWS_SCRIPTS)/netgen/lvs.tcl
	@rm -f $$@; mkdir -p $(VIEWS_SIGNOFF)
	tclsh $(VIEWS_SCRIPTS)/netgen/lvs.tcl $$< $(VIEWS_CELLDIR)/$(1)/$(1).spice $(VIEWS_CELLDIR)/$(1)/function.tcl $(VIEWS_SIGNOFF)
	@cp $(VIEWS_SIGNOFF)/$(1).lvs.summary $$@

$(VIEWS_SIGNOFF)/$(1).xor.pass: $(LIBREF)/gds/$(1).gds $(VIEWS_SCRIPTS)/klayout/xor.py
	@rm -f $$@; mkdir -p $(VIEWS_SIGNOFF)
	$(PYTHON_EXE) $(VIEWS_SCRIPTS)/klayout/xor.py $$< $(1) $(VIEWS_KITGDS) $(VIEWS_SIGNOFF)/$(1).xor.txt
	@cp $(VIEWS_SIGNOFF)/$(1).xor.txt $$@

$(VIEWS_SIGNOFF)/$(1).lef.pass: $(LIBREF)/lef/$(1).lef $(LIBREF)/gds/$(1).gds $(VIEWS_CELLDIR)/$(1)/$(1).mag \
		$(VIEWS_SCRIPTS)/klayout/lef_pins.py $(VIEWS_SPEC) $(wildcard $(VIEWS_LEFDIR)/$(1).lef)
	@rm -f $$@; mkdir -p $(VIEWS_SIGNOFF)
	$(PYTHON_EXE) $(VIEWS_SCRIPTS)/klayout/lef_pins.py $(LIBREF)/lef/$(1).lef $(LIBREF)/gds/$(1).gds $(1) \
		$(VIEWS_CELLDIR)/$(1)/$(1).mag "$$$$(tclsh $(ROOT)/scripts/spec.tcl library site_width)" \
		"$$$$(tclsh $(ROOT)/scripts/spec.tcl library row_height)" $(VIEWS_SIGNOFF)/$(1).lef.txt
	@if [ ! -f $(VIEWS_LEFDIR)/$(1).lef ]; then \
		echo "committed: FAIL - $(VIEWS_LEFDIR)/$(1).lef missing (make update-views, then commit it)" | tee -a $(VIEWS_SIGNOFF)/$(1).lef.txt; exit 1; \
	elif cmp -s $(VIEWS_LEFDIR)/$(1).lef $(LIBREF)/lef/$(1).lef; then \
		echo "committed: pass - $(VIEWS_LEFDIR)/$(1).lef equals the regenerated LEF" | tee -a $(VIEWS_SIGNOFF)/$(1).lef.txt; \
	else \
		echo "committed: FAIL - $(VIEWS_LEFDIR)/$(1).lef differs from the regenerated LEF (make update-views)" | tee -a $(VIEWS_SIGNOFF)/$(1).lef.txt; \
		diff $(VIEWS_LEFDIR)/$(1).lef $(LIBREF)/lef/$(1).lef | head -n 20 >> $(VIEWS_SIGNOFF)/$(1).lef.txt; exit 1; \
	fi
	@cp $(VIEWS_SIGNOFF)/$(1).lef.txt $$@
endef
$(foreach c,$(CELLS),$(eval $(call VIEWS_CELL_RULES,$(c))))

# the kit's cells, extracted from the kit's .mag by the same script (the subckt keeps the kit's name)
$(BUILD)/kitref/%.pex.spice: $(VIEWS_KITLIB)/mag/%.mag $(VIEWS_SCRIPTS)/magic/extract_pex.tcl | $(DEPS_STAMP)
	@$(call views_magic,extract_pex,$(VIEWS_WORK)/kitref/$*/pex.log,MAG=$< OUT=$@.tmp EXTDIR=$(VIEWS_WORK)/kitref/$*)
	@mv $@.tmp $@

update-views:: $(CELLS:%=$(LIBREF)/lef/%.lef)
	@mkdir -p $(VIEWS_LEFDIR)
	@for c in $(CELLS); do cp $(LIBREF)/lef/$$c.lef $(VIEWS_LEFDIR)/$$c.lef && echo "$(VIEWS_LEFDIR)/$$c.lef updated"; done
