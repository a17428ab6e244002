# Damaged copies of every cell's landed CDL (flow/cdl_damage.tcl), each in
# $(BUILD)/damage/<cell>/cdl_<damage>/<cell>.cdl, checked by flow/cdl.tcl
# (checked.cdl, byte for byte the same), then
# LVS of the cell's built layout against it: netgen on Magic's extraction
# of the cell, the kit's KLayout deck on its GDS, each judged by
# tests/lvs_result.tcl with the layout's port order (lvs_ports). The
# runners' tolerances on W and L are their own: netgen's from the kit's
# setup file (1 % for MOS), KLayout's built-in 1e-6 relative (the kit's
# deck sets none for MOS; flow/cdl_damage.tcl says how it was measured).
#   cdl_ports           the first two ports exchanged on the .SUBCKT line
#                       only: both runners' LVS must mismatch
#   cdl_P_past_R        P (w or l) of one transistor up by 1.1 x runner R's
#                       tolerance: R must mismatch
#   cdl_P_inside_R      up by 0.9 x R's tolerance: R must match
# A damage that passes (or a copy just inside that fails) fails the test:
# the tolerances are checked on every cell at every run.
CDL_DAMAGE_TOL := $(foreach p,w l,$(foreach s,past inside,$(foreach r,netgen klayout,$(p)_$(s)_$(r))))
CDL_DAMAGES    := ports $(CDL_DAMAGE_TOL)
cdl_damage_dir  = $(BUILD)/damage/$(1)/cdl_$(2)
# the runners a damage is compared by, and the outcome wanted
cdl_damage_runners = $(if $(filter ports,$(1)),klayout netgen,$(lastword $(subst _, ,$(1))))
cdl_damage_want    = $(if $(findstring _inside_,$(1)),match,mismatch)

# $(call cdl_damage_rules,CELL,DAMAGE)
define cdl_damage_rules
$(call cdl_damage_dir,$(1),$(2))/$(1).cdl $(call cdl_damage_dir,$(1),$(2))/checked.cdl $(call cdl_damage_dir,$(1),$(2))/change.txt &: \
		$(call cell_cdl,$(1)) flow/cdl_damage.tcl flow/cdl.tcl $(NETGEN_SETUP)
	rm -rf $$(@D) && mkdir -p $$(@D)
	tclsh flow/cdl_damage.tcl $(1) $(call cell_cdl,$(1)) $(2) $(NETGEN_SETUP) $$(@D) > /dev/null
	tclsh flow/cdl.tcl check $(1) $$(@D)/$(1).cdl $$(@D)/checked.cdl
$(call cdl_damage_dir,$(1),$(2))/lvs_netgen/report.txt: $(BUILD)/$(1)/pex/$(1).lvs.spice $(call cdl_damage_dir,$(1),$(2))/checked.cdl
	$$(call lvs_netgen,$$<,$$(word 2,$$^),$(1))
$(call cdl_damage_dir,$(1),$(2))/lvs_klayout/run_lvs.log: $(BUILD)/$(1)/$(1).gds $(call cdl_damage_dir,$(1),$(2))/checked.cdl
	$$(call lvs_klayout,$$<,$$(word 2,$$^),$(1))

$(call add_test,$(1).damage_cdl_$(2),$(call cdl_damage_dir,$(1),$(2))/change.txt $(call cdl_damage_dir,$(1),$(2))/$(1).cdl \
	$(foreach r,$(call cdl_damage_runners,$(2)),$(call cdl_damage_dir,$(1),$(2))/$(cdl_log.$(r))) \
	$(BUILD)/$(1)/layout/$(1).mag $(LVS_JUDGE) tests/damage_caught.tcl,\
	cat $(call cdl_damage_dir,$(1),$(2))/change.txt && \
	$(if $(filter ports,$(2)),tclsh tests/damage_caught.tcl caught $(call lvs_ports,$(1),$(call cdl_damage_dir,$(1),$(2))/$(1).cdl) \
		$(call cdl_damage_dir,$(1),$(2))/$(cdl_log.klayout) $(call cdl_damage_dir,$(1),$(2))/$(cdl_log.netgen),\
	tclsh tests/lvs_result.tcl $(call cdl_damage_runners,$(2)) $(call cdl_damage_dir,$(1),$(2))/$(cdl_log.$(call cdl_damage_runners,$(2))) \
		$(call cdl_damage_want,$(2)) $(call lvs_ports,$(1),$(call cdl_damage_dir,$(1),$(2))/$(1).cdl)))
endef
cdl_log.klayout := lvs_klayout/run_lvs.log
cdl_log.netgen  := lvs_netgen/report.txt
$(foreach c,$(CELLS),$(foreach d,$(CDL_DAMAGES),$(eval $(call cdl_damage_rules,$(c),$(d)))))
