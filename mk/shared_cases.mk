# The user's shared cases, read-only beside the clone (SHARED, ../shared
# by default, as .ci/run has it): each netlist of $(SHARED)/cases/c-1/ is a
# landed cell's CDL with one change that LVS alone must reject. The cell
# of a file is the name before its first dot; both LVS runners run on that
# cell's built layout against the file as it is, and each must mismatch
# (tests/damage_caught.tcl caught, with the layout's port order):
# c-1.<file without .cdl>. shared.c-1 fails when the folder is absent,
# holds no netlist or names a cell that is not one of cells/.
SHARED  ?= ../shared
C1_DIR  := $(SHARED)/cases/c-1
C1_FILES := $(sort $(wildcard $(C1_DIR)/*.cdl))
c1_name  = $(basename $(notdir $(1)))
c1_cell  = $(firstword $(subst ., ,$(notdir $(1))))
c1_dir   = $(BUILD)/shared/c-1/$(call c1_name,$(1))

$(eval $(call add_test,shared.c-1,$(C1_FILES) tests/shared_cases.tcl,\
	tclsh tests/shared_cases.tcl $(C1_DIR) $(CELLS)))

# $(call c1_rules,FILE,CELL)
define c1_rules
$(call c1_dir,$(1))/lvs_netgen/report.txt: $(BUILD)/$(2)/pex/$(2).lvs.spice $(1)
	$$(call lvs_netgen,$$<,$(1),$(2))
$(call c1_dir,$(1))/lvs_klayout/run_lvs.log: $(BUILD)/$(2)/$(2).gds $(1)
	$$(call lvs_klayout,$$<,$(1),$(2))
$(call add_test,c-1.$(call c1_name,$(1)),$(call c1_dir,$(1))/lvs_klayout/run_lvs.log $(call c1_dir,$(1))/lvs_netgen/report.txt \
	$(BUILD)/$(2)/layout/$(2).mag $(LVS_JUDGE) tests/damage_caught.tcl,\
	tclsh tests/damage_caught.tcl caught $(call lvs_ports,$(2),$(1)) \
	$(call c1_dir,$(1))/lvs_klayout/run_lvs.log $(call c1_dir,$(1))/lvs_netgen/report.txt)
endef
$(foreach f,$(C1_FILES),$(if $(filter $(call c1_cell,$(f)),$(CELLS)),$(eval $(call c1_rules,$(f),$(call c1_cell,$(f))))))
