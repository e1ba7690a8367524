# Vadda: `make` builds every view of every cell, the sign-off and the 4x4 block; `make test` runs the tests.
SHELL    := /bin/bash
ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
KIT      := $(PDK_ROOT)/$(PDK)
BUILD    := $(ROOT)/build
LIBREF   := $(BUILD)/libs.ref/vadda
WORK     := $(BUILD)/work
CELLS    := vadda_fa_1 vadda_ha_1 vadda_pp4_1
CORNERS  := $(shell tclsh $(ROOT)/scripts/spec.tcl characterized)
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC    := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/$(PDK).magicrc
export ROOT PDK_ROOT PDK BUILD LIBREF WORK PYTHON_EXE

ifeq ($(wildcard $(KIT)/libs.tech/magic/$(PDK).magicrc),)
$(error process kit '$(PDK)' not found: $(KIT)/libs.tech/magic/$(PDK).magicrc is missing (set PDK_ROOT and PDK to an installed kit))
endif

.PHONY: all test clean
.DEFAULT_GOAL := all
BUILD_TARGETS :=

include $(sort $(wildcard $(ROOT)/mk/*.mk))

all: $(BUILD_TARGETS)

test: all
	tclsh $(ROOT)/tests/run.tcl

clean:
	rm -rf $(BUILD)
