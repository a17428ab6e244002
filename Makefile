# vulpes-shift: `make` builds every view of every cell, `make test` runs
# every check and ends with "N passed, N failed".
BUILD   ?= build
CELLS   := dtsaff_1
LIBNAME := vulpes_shift
# corners run in CI; `make corners` adds the rest
CORNERS       := typ slow
EXTRA_CORNERS := fast
# the committed views of the library
LIB_LEF  := lef/$(LIBNAME).lef
LIB_V    := verilog/$(LIBNAME).v
lib_file = lib/$(LIBNAME)_$(corner_lib.$(1)).lib

.SECONDEXPANSION:
include mk/kit.mk
include mk/test.mk
include mk/corners.mk
include $(filter-out mk/kit.mk mk/test.mk mk/corners.mk,$(sort $(wildcard mk/*.mk)))

.PHONY: all gds views test corners clean
.DEFAULT_GOAL := all
all: gds views
gds: $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).gds)
views: $(VIEWS)
corners: $(CORNER_VIEWS)

test:
	@rm -rf $(BUILD)/tests
	-@$(MAKE) --no-print-directory -k -j$(NPROC) $(TESTS:%=$(BUILD)/tests/%.result)
	@tclsh tests/summary.tcl $(BUILD)/tests $(TESTS)

clean:
	rm -rf $(BUILD)
