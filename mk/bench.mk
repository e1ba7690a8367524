# The independent bench (bench/, shares no code with scripts/char): every Liberty entry type of every
# cell re-simulated in its own ngspice decks at two table points per arc, per characterized corner.
#   make bench    $(BUILD)/bench/<cell>_<corner>.txt, written only when every figure agrees; a
#                 disagreement leaves $(BUILD)/bench/<cell>_<corner>.failed.txt and fails the target.
#                 With a committed views/lib/vadda__<corner>.lib, the worst arc's cell_rise is also held
#                 to the spec's resim tolerance against it.
# BENCH_JOBS ngspice runs at once (one thread each).
BENCH_DIR    := $(BUILD)/bench
BENCH_JOBS   ?= 2
BENCH_SRC    := $(wildcard $(ROOT)/bench/*.tcl) $(ROOT)/spec/signoff.tcl

BUILD_TARGETS += bench
.PHONY: bench bench-cells
bench: $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(BENCH_DIR)/$(c)_$(k).txt))
bench-cells:
	@echo $(CELLS)

# $(1) cell, $(2) corner
define BENCH_RULE
$(BENCH_DIR)/$(1)_$(2).txt: $(LIBREF)/lib/vadda__$(2).lib $(LIBREF)/spice/$(1).pex.spice $(BENCH_SRC) \
		$(wildcard $(ROOT)/views/lib/vadda__$(2).lib) | $(DEPS_STAMP)
	@mkdir -p $(BENCH_DIR) $(WORK)/bench
	@rm -f $$@ $(BENCH_DIR)/$(1)_$(2).failed.txt
	@tclsh $(ROOT)/bench/bench.tcl -cell $(1) -corner $(2) -lib $(LIBREF)/lib/vadda__$(2).lib \
		-netlist $(LIBREF)/spice/$(1).pex.spice -work $(WORK)/bench/$(1)_$(2) -jobs $(BENCH_JOBS) \
		-report $(BENCH_DIR)/$(1)_$(2).failed.txt \
		$(if $(wildcard $(ROOT)/views/lib/vadda__$(2).lib),-resim $(ROOT)/views/lib/vadda__$(2).lib) \
		>$(WORK)/bench/$(1)_$(2).log 2>&1; rc=$$$$?; \
	if [ $$$$rc -eq 0 ]; then mv $(BENCH_DIR)/$(1)_$(2).failed.txt $$@; \
	else grep -E '^FAIL|^result' $(WORK)/bench/$(1)_$(2).log >&2; tail -n 5 $(WORK)/bench/$(1)_$(2).log >&2; \
		echo "bench: $(1) $(2) disagrees with its Liberty (exit $$$$rc), see $(BENCH_DIR)/$(1)_$(2).failed.txt" >&2; exit 1; fi
endef
$(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(eval $(call BENCH_RULE,$(c),$(k)))))
