# Planted faults (tests/cases/faults/planted.tcl): each a copy of a cell's source with
# one edit, built in $(BUILD)/faults/<fault>/ by the same rules and
# checked against the cell's true CDL. Each must fail both LVS runners
# and the extracted simulation against the Verilog model, and a sense
# amplifier's fault also its decision bench.
FAULTS := $(shell awk '!/^[ \t]*(\#|$$)/ { print $$1 ":" $$2 }' tests/cases/faults/planted.tcl)
# faults_of.<cell>: the faults planted in that cell
$(foreach f,$(FAULTS),$(eval faults_of.$(word 2,$(subst :, ,$(f))) += $(word 1,$(subst :, ,$(f)))))
fault_dir = $(BUILD)/faults/$(1)
fault_steps = lvs_netgen/report.txt lvs_klayout/run_lvs.log pex/$(1).pex.spice layout/$(1).mag

# The sub-make always runs (FORCE): it alone knows what the fault's
# outputs depend on, and does nothing when they are up to date.
# $(call fault_rules,FAULT,CELL)
define fault_rules
$(foreach s,$(call fault_steps,$(2)),$(call fault_dir,$(1))/$(2)/$(s)) &: FORCE
	tclsh flow/fault.tcl tests/cases/faults/planted.tcl $(1) $(CELL_DIR) $(call fault_dir,$(1))/cells
	$(MAKE) --no-print-directory BUILD=$(call fault_dir,$(1)) CELL_DIR=$(call fault_dir,$(1))/cells \
		$(foreach s,$(call fault_steps,$(2)),$(call fault_dir,$(1))/$(2)/$(s))

$(call add_test,$(1).lvs_mismatch,$(foreach s,$(call fault_steps,$(2)),$(call fault_dir,$(1))/$(2)/$(s)) $(LVS_JUDGE),\
	tclsh tests/lvs_result.tcl klayout $(call fault_dir,$(1))/$(2)/lvs_klayout/run_lvs.log mismatch \
		-ports $(call fault_dir,$(1))/$(2)/layout/$(2).mag $(call fault_dir,$(1))/cells/$(2)/$(2).cdl $(2) && \
	tclsh tests/lvs_result.tcl netgen $(call fault_dir,$(1))/$(2)/lvs_netgen/report.txt mismatch \
		-ports $(call fault_dir,$(1))/$(2)/layout/$(2).mag $(call fault_dir,$(1))/cells/$(2)/$(2).cdl $(2))

$(call add_test,$(1).sim_mismatch,$(call fault_dir,$(1))/$(2)/pex/$(2).pex.spice $(BUILD)/$(LIB_V) $(SIM_SRC),\
	tclsh tests/expect_exit.tcl 1 tclsh sim/equiv.tcl $(call fault_dir,$(1))/$(2)/pex/$(2).pex.spice \
	$(CELL_DIR) $(2) typ $(BUILD)/$(2)/fault_$(1)_equiv $(BUILD)/$(LIB_V))

$(if $(filter $(2),$(SENSE)),$(call add_test,$(1).decide_wrong,$(call fault_dir,$(1))/$(2)/pex/$(2).pex.spice $(SIM_SRC),\
	tclsh sim/decide.tcl $(call fault_dir,$(1))/$(2)/pex/$(2).pex.spice $(CELL_DIR) $(2) typ \
	$(BUILD)/$(2)/fault_$(1)_decide -expect wrong))
endef
.PHONY: FORCE
FORCE:
$(foreach f,$(FAULTS),$(eval $(call fault_rules,$(word 1,$(subst :, ,$(f))),$(word 2,$(subst :, ,$(f))))))
