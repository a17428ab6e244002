# vulpes-shift: `make` builds every view of every cell, `make test` runs
# every check and ends with "N passed, N failed". The cells are the
# folders of cells/ (mk/cells.mk); nothing here names one.
BUILD   ?= build
LIBNAME := vulpes_shift
# every corner is characterised and checked in CI
CORNERS := typ slow fast
# the corners of the extracted-simulation checks, the targets against the
# kit cells and the kit findings (the block signs off at block/spine/signoff.mk's)
SIM_CORNERS := typ slow
# the committed views of the library
LIB_LEF  := lef/$(LIBNAME).lef
LIB_V    := verilog/$(LIBNAME).v
lib_file = lib/$(LIBNAME)_$(corner_lib.$(1)).lib

.SECONDEXPANSION:
include mk/setup.mk
include mk/kit.mk
include mk/test.mk
include mk/corners.mk
include mk/cells.mk
include $(filter-out mk/setup.mk mk/kit.mk mk/test.mk mk/corners.mk mk/cells.mk,$(sort $(wildcard mk/*.mk)))

.PHONY: all gds views test clean
.DEFAULT_GOAL := all
all: gds views
gds: $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).gds)
views: $(VIEWS)

# make test runs in stages: first every check of the central cells (the
# declarations' release 1) and of their planted faults, the sequential
# cells with their Liberty arcs, the library's Liberty, the routed block,
# the issues' cases (all on central cells) and the check that the central
# cells are the mission's (stage.central); then the rest. A stage
# runs only when every test of the stages before it passed, and the
# summary counts what did not run as failed.
STAGE1 := $(filter $(foreach c,$(sort $(CENTRAL) $(FLIPFLOPS)),$(c).% $(faults_of.$(c):%=%.%)) \
	liberty.% block.% case.% stage.%,$(TESTS))
STAGE2 := $(filter-out $(STAGE1),$(TESTS))
STAGES := 1 2
test:
	@rm -rf $(BUILD)/tests && mkdir -p $(BUILD)/tests
	@$(foreach k,$(STAGES),echo "--- stage $(k): $(words $(STAGE$(k))) tests" && \
		{ $(MAKE) --no-print-directory -k -j$(NPROC) $(STAGE$(k):%=$(BUILD)/tests/%.result); \
		  tclsh tests/summary.tcl -stage $(k) $(BUILD)/tests $(STAGE$(k)) || exit 0; } && ) true
	@tclsh tests/summary.tcl $(BUILD)/tests $(TESTS)

clean:
	rm -rf $(BUILD)
