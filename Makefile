# vulpes-shift: `make` builds every view of every cell, `make test` runs
# every check and ends with "N passed, N failed". The cells are the
# folders of cells/ (mk/cells.mk); nothing here names one.
BUILD   ?= build
LIBNAME := vulpes_shift
# every corner is characterised and checked in CI
CORNERS := typ slow fast
# the corners of the extracted-simulation checks and the block sign-off
SIM_CORNERS := typ slow
# the committed views of the library
LIB_LEF  := lef/$(LIBNAME).lef
LIB_V    := verilog/$(LIBNAME).v
lib_file = lib/$(LIBNAME)_$(corner_lib.$(1)).lib

.SECONDEXPANSION:
include mk/kit.mk
include mk/test.mk
include mk/corners.mk
include mk/cells.mk
include $(filter-out mk/kit.mk mk/test.mk mk/corners.mk mk/cells.mk,$(sort $(wildcard mk/*.mk)))

.PHONY: all gds views test clean
.DEFAULT_GOAL := all
all: gds views
gds: $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).gds)
views: $(VIEWS)

test:
	@rm -rf $(BUILD)/tests
	-@$(MAKE) --no-print-directory -k -j$(NPROC) $(TESTS:%=$(BUILD)/tests/%.result)
	@tclsh tests/summary.tcl $(BUILD)/tests $(TESTS)

clean:
	rm -rf $(BUILD)
