# The inputs the issues name, read as they are from $(SHARED)/cases/c-N/
# (../shared beside the clone, as .ci/run has it), each run as its README
# asks, every time; case.shared fails when a folder is absent or empty,
# or a file names no cell of cells/ (tests/shared_cases.tcl).
#   c-1  a landed cell's CDL with one change that LVS alone must reject:
#        both runners on the cell's built layout against the file (the
#        cell is the name before its first dot), each must mismatch
#        (tests/damage_caught.tcl caught, with the layout's port order):
#        case.c-1.<file>
#   c-2  a changed Liberty file or cell source, which must make the
#        Liberty disagree with what the cell was measured to do
#        (tests/liberty_reject.tcl): case.c-2.<file>; its control, the
#        Liberty written from each cell's landed source, must not be
#        rejected: <cell>.liberty_from_source
SHARED  ?= ../shared
SHARED_CASES := $(SHARED)/cases

$(eval $(call add_test,case.shared,$(wildcard $(SHARED_CASES)/c-*/*) tests/shared_cases.tcl,\
	tclsh tests/shared_cases.tcl $(SHARED_CASES) $(CELLS)))

# --- c-1
C1_FILES := $(sort $(wildcard $(SHARED_CASES)/c-1/*.cdl))
c1_name  = $(basename $(notdir $(1)))
c1_cell  = $(firstword $(subst ., ,$(notdir $(1))))
c1_dir   = $(BUILD)/cases/c-1/$(call c1_name,$(1))
# $(call c1_rules,FILE,CELL)
define c1_rules
$(call c1_dir,$(1))/lvs_netgen/report.txt: $(BUILD)/$(2)/pex/$(2).lvs.spice $(1)
	$$(call lvs_netgen,$$<,$(1),$(2))
$(call c1_dir,$(1))/lvs_klayout/run_lvs.log: $(BUILD)/$(2)/$(2).gds $(1)
	$$(call lvs_klayout,$$<,$(1),$(2))
$(call add_test,case.c-1.$(call c1_name,$(1)),$(call c1_dir,$(1))/lvs_klayout/run_lvs.log $(call c1_dir,$(1))/lvs_netgen/report.txt \
	$(BUILD)/$(2)/layout/$(2).mag $(LVS_JUDGE) tests/damage_caught.tcl,\
	tclsh tests/damage_caught.tcl caught $(call lvs_ports,$(2),$(1)) \
	$(call c1_dir,$(1))/lvs_klayout/run_lvs.log $(call c1_dir,$(1))/lvs_netgen/report.txt)
endef
$(foreach f,$(C1_FILES),$(if $(filter $(call c1_cell,$(f)),$(CELLS)),$(eval $(call c1_rules,$(f),$(call c1_cell,$(f))))))

# --- c-2
REJECT_SRC := tests/liberty_reject.tcl $(AGREE_SRC) char/cell_lib.tcl char/library.tcl char/common.tcl
reject_needs = $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(call remeasured,$(c),$(k))) \
	$(call char_dir,$(c),typ)/measured.tcl) $(BUILD)/$(LIB_LEF) $(REJECT_SRC)
reject = tclsh tests/liberty_reject.tcl $(1) $(CELL_DIR) $(BUILD) $(BUILD)/$(LIB_LEF) $(BUILD)/cases/$(2)
$(foreach f,$(wildcard $(SHARED_CASES)/c-2/*.lib $(SHARED_CASES)/c-2/*.tcl),$(eval $(call add_test,case.c-2.$(notdir $(f)),\
	$(f) $(reject_needs),$(call reject,$(f),c-2/$(notdir $(f))))))
$(foreach c,$(CELLS),$(eval $(call add_test,$(c).liberty_from_source,$(call cell_tcl,$(c)) $(reject_needs),\
	$(call reject,$(call cell_tcl,$(c)),source/$(c)); test $$$$? -eq 1)))
