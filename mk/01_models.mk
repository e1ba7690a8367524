# The kit's model section of each process corner the spec names, with the FET models narrowed to the
# template's devices (scripts/spice/models.tcl): $(MODELS_DIR)/<process>.spice, read by every ngspice
# deck of the characterizer, the bench, the functional simulation and the figures (env MODELS_DIR).
MODELS_DIR   := $(BUILD)/models
MODELS_PROCS := $(shell echo 'source $(ROOT)/spec/signoff.tcl; puts [lsort -unique [lmap {k v} [dict get $$spec corners] {dict get $$v process}]]' | tclsh)
MODELS       := $(MODELS_PROCS:%=$(MODELS_DIR)/%.spice)
MODELS_KITLIB := $(KIT)/libs.tech/combined/sky130.lib.spice
export MODELS_DIR

BUILD_TARGETS += models
.PHONY: models
models: $(MODELS)

$(MODELS_DIR)/%.spice: $(MODELS_KITLIB) $(ROOT)/scripts/spice/models.tcl $(ROOT)/spec/signoff.tcl
	tclsh $(ROOT)/scripts/spice/models.tcl $(KIT) $* $@ $$(tclsh $(ROOT)/scripts/spec.tcl library devices)
