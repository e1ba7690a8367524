# Tools: the machine's EDA tools must be on PATH; what Debian serves is installed when missing.
TOOLS := magic netgen klayout ngspice iverilog vvp sta openroad yosys tclsh
DEPS_STAMP := $(BUILD)/.deps

deps: $(DEPS_STAMP)
$(DEPS_STAMP):
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "missing tool: $$t (expected from the machine's EDA install)" >&2; exit 1; }; done
	@echo 'package require json; package require struct::set' | tclsh >/dev/null 2>&1 || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcllib; }
	@test -x $(PYTHON_EXE) && $(PYTHON_EXE) -c 'import klayout.db' || { echo "missing: $(PYTHON_EXE) with the klayout module" >&2; exit 1; }
	@mkdir -p $(BUILD) && touch $@
BUILD_TARGETS := deps $(BUILD_TARGETS)
.PHONY: deps
