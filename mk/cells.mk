# The cells: every folder of $(CELL_DIR) that holds <cell>.tcl and
# <cell>.cdl. What make needs of their declarations (kind, site, kit cell
# compared with, sense amplifier or not) flow/cells_mk.tcl writes into
# $(BUILD)/cells.mk, which make reads back.
CELL_DIR ?= cells
cell_name = $(notdir $(patsubst %/,%,$(dir $(1))))
CELLS := $(sort $(foreach f,$(wildcard $(CELL_DIR)/*/*.cdl),\
	$(if $(and $(filter $(call cell_name,$(f)).cdl,$(notdir $(f))),$(wildcard $(dir $(f))$(call cell_name,$(f)).tcl)),$(call cell_name,$(f)))))
cell_tcl = $(CELL_DIR)/$(1)/$(1).tcl
cell_cdl = $(CELL_DIR)/$(1)/$(1).cdl

$(BUILD)/cells.mk: $(foreach c,$(CELLS),$(call cell_tcl,$(c))) flow/cells_mk.tcl tcl/vulpes/decl.tcl
	tclsh flow/cells_mk.tcl $(CELL_DIR) $@ $(CELLS)
include $(BUILD)/cells.mk

# cells by what they are
FLIPFLOPS := $(foreach c,$(CELLS),$(if $(filter flipflop,$(kind.$(c))),$(c)))
# the central cells: the mission's first release, checked first
CENTRAL   := $(foreach c,$(CELLS),$(if $(filter 1,$(release.$(c))),$(c)))
COMBS     := $(filter-out $(FLIPFLOPS),$(CELLS))
SENSE     := $(foreach c,$(CELLS),$(if $(filter 1,$(sense.$(c))),$(c)))
# the kit cells our benches also run on: those compared with a cell
# without state (a flip-flop's kit cell is read from the kit's Liberty)
KIT_BENCH := $(sort $(foreach c,$(COMBS),$(compare.$(c))))
# the central cells are the mission's first five, as
# tests/cases/central_cells/first_release.txt lists them
$(eval $(call add_test,stage.central,tests/central_cells.tcl tests/cases/central_cells/first_release.txt $(BUILD)/cells.mk,\
	tclsh tests/central_cells.tcl tests/cases/central_cells/first_release.txt $(foreach c,$(CELLS),$(c)=$(release.$(c)))))
