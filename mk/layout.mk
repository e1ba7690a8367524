# Layout views and DRC sign-off of every cell.
#   make layout   $(LIBREF)/gds/<cell>.gds (Magic `gds write`, pin labels = LEF names) and $(LIBREF)/mag/<cell>.mag
#   make drc      $(BUILD)/signoff/drc/<cell>.drc.txt (verdict) and .drc.pass (only when every check passes):
#                 Magic drc(full) on the lone cell (only the tap-only rules may appear), KLayout with the kit's
#                 deck on the cell GDS, and both on an abutment array with the kit's tap and logic cells.
LAYOUT_WORK    := $(WORK)/layout
LAYOUT_SIGNOFF := $(BUILD)/signoff/drc
LAYOUT_SCRIPTS := $(ROOT)/scripts
LAYOUT_KITMAG  := $(KIT)/libs.ref/sky130_fd_sc_hd/mag
LAYOUT_ARRAY_KIT := $(addprefix $(LAYOUT_KITMAG)/sky130_fd_sc_hd__,tapvpwrvgnd_1.mag inv_1.mag fa_1.mag)

# each cell's source layout is cells/<cell>/<cell>.mag
vpath %.mag $(CELLS:%=$(ROOT)/cells/%)

BUILD_TARGETS += layout drc
.PHONY: layout drc

layout: $(CELLS:%=$(LIBREF)/gds/%.gds) $(CELLS:%=$(LIBREF)/mag/%.mag)
drc: $(CELLS:%=$(LAYOUT_SIGNOFF)/%.drc.pass)

# run one Magic script; $(1) script, $(2) log, $(3) env assignments
layout_magic = mkdir -p $(dir $(2)) && env $(3) $(MAGIC) $(LAYOUT_SCRIPTS)/magic/$(1).tcl </dev/null >$(2) 2>&1 \
	|| { tail -n 20 $(2) >&2; echo "layout: $(1).tcl failed, log $(2)" >&2; exit 1; }

$(LIBREF)/gds/%.gds: %.mag $(LAYOUT_SCRIPTS)/magic/gds.tcl | $(DEPS_STAMP)
	@$(call layout_magic,gds,$(LAYOUT_WORK)/$*/gds.log,MAG=$< OUT=$@.tmp.gds)
	@mv $@.tmp.gds $@

$(LIBREF)/mag/%.mag: %.mag
	@mkdir -p $(dir $@)
	cp $< $@

$(LAYOUT_SIGNOFF)/%.drc.pass: %.mag $(LIBREF)/gds/%.gds $(LAYOUT_SCRIPTS)/magic/drc_cell.tcl \
		$(LAYOUT_SCRIPTS)/magic/wrapper.tcl $(LAYOUT_SCRIPTS)/klayout/drc.sh \
		$(LAYOUT_SCRIPTS)/magic/drc_verdict.tcl $(LAYOUT_ARRAY_KIT) | $(DEPS_STAMP)
	@rm -f $@; mkdir -p $(LAYOUT_SIGNOFF)
	@$(call layout_magic,drc_cell,$(LAYOUT_WORK)/$*/drc.log,MAG=$< REPORT=$(LAYOUT_SIGNOFF)/$*.magic.txt)
	@$(LAYOUT_SCRIPTS)/klayout/drc.sh $(LIBREF)/gds/$*.gds $* $(LAYOUT_SIGNOFF)
	@$(call layout_magic,wrapper,$(LAYOUT_WORK)/$*/array.log,MAG=$< OUTDIR=$(LAYOUT_WORK)/$*/array)
	@cp $(LAYOUT_WORK)/$*/array/$*_array.magic.txt $(LAYOUT_SIGNOFF)/
	@$(LAYOUT_SCRIPTS)/klayout/drc.sh $(LAYOUT_WORK)/$*/array/$*_array.gds $*_array $(LAYOUT_SIGNOFF)
	@tclsh $(LAYOUT_SCRIPTS)/magic/drc_verdict.tcl $* $(LAYOUT_SIGNOFF) > $(LAYOUT_SIGNOFF)/$*.drc.txt; rc=$$?; \
	 cat $(LAYOUT_SIGNOFF)/$*.drc.txt; \
	 if [ $$rc -ne 0 ]; then echo "drc: $* failed, see $(LAYOUT_SIGNOFF)/" >&2; exit 1; fi
	@cp $(LAYOUT_SIGNOFF)/$*.drc.txt $@
