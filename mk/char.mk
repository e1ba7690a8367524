# Characterization (scripts/char) and Verilog models (scripts/verilog).
#   make liberty        $(LIBREF)/lib/<library>__<corner>.lib for every corner of $(CORNERS): one ngspice
#                       session per corner on the extracted netlists (run folder $(WORK)/char/<corner>);
#                       `make -j2 liberty` runs the corners side by side, one core each
#   make verilog        $(LIBREF)/verilog/<cell>.v (cells/<cell>/<cell>.v + specify from the typical Liberty)
#                       and $(LIBREF)/verilog/<library>.v (all cells)
#   make update-views   also copies the Liberty files to views/lib/ (to be committed)
# CHAR_SPICEDIR / CHAR_MAGDIR point the characterizer at other netlists / layouts (a stand-in cell).
CHAR_LIBNAME  := $(shell tclsh $(ROOT)/scripts/spec.tcl library name)
CHAR_TYPICAL  := $(shell tclsh $(ROOT)/scripts/spec.tcl typical)
CHAR_SPICEDIR ?= $(LIBREF)/spice
CHAR_MAGDIR   ?=
CHAR_LIBS     := $(CORNERS:%=$(LIBREF)/lib/$(CHAR_LIBNAME)__%.lib)
CHAR_INPUTS   := $(ROOT)/spec/signoff.tcl $(wildcard $(ROOT)/scripts/char/*.tcl) \
	$(CELLS:%=$(CHAR_SPICEDIR)/%.pex.spice) $(CELLS:%=$(ROOT)/cells/%/function.tcl) \
	$(if $(CHAR_MAGDIR),$(CELLS:%=$(CHAR_MAGDIR)/%.mag),$(foreach c,$(CELLS),$(ROOT)/cells/$(c)/$(c).mag))
CHAR_VERILOG  := $(CELLS:%=$(LIBREF)/verilog/%.v) $(LIBREF)/verilog/$(CHAR_LIBNAME).v

BUILD_TARGETS += liberty verilog
.PHONY: liberty verilog update-views

liberty: $(CHAR_LIBS)

$(LIBREF)/lib/$(CHAR_LIBNAME)__%.lib: $(CHAR_INPUTS) | $(DEPS_STAMP)
	tclsh $(ROOT)/scripts/char/characterize.tcl $* -cells "$(CELLS)" -spicedir $(CHAR_SPICEDIR)$(if $(CHAR_MAGDIR), -magdir $(CHAR_MAGDIR))

verilog: $(CHAR_VERILOG)

$(CHAR_VERILOG) &: $(LIBREF)/lib/$(CHAR_LIBNAME)__$(CHAR_TYPICAL).lib $(wildcard $(ROOT)/scripts/verilog/*.tcl) \
		$(ROOT)/scripts/char/libparse.tcl $(ROOT)/scripts/char/cellfunc.tcl \
		$(foreach c,$(CELLS),$(ROOT)/cells/$(c)/$(c).v $(ROOT)/cells/$(c)/function.tcl)
	tclsh $(ROOT)/scripts/verilog/specify.tcl -cells "$(CELLS)" -lib $<

update-views:: $(CHAR_LIBS)
	@mkdir -p $(ROOT)/views/lib
	@for f in $(CHAR_LIBS); do cp $$f $(ROOT)/views/lib/ && echo "$(ROOT)/views/lib/$$(basename $$f) updated"; done
