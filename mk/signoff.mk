# Sign-off tests of each cell: geometry, DRC (Magic and the kit's deck),
# LVS (both runners, each with the layout's port order against the CDL's:
# mk/kit.mk lvs_ports), the extracted netlist.
define cell_tests
$(call add_test,$(1).geometry,$(BUILD)/$(1)/$(1).gds $(BUILD)/$(1)/cdl/checked.cdl tests/cell_geometry.py,\
	$(PYTHON_EXE) tests/cell_geometry.py $(1) $(BUILD)/$(1)/$(1).gds $(BUILD)/$(1)/cdl/checked.cdl $(KIT_GDS))
$(call add_test,$(1).drc_magic,$(BUILD)/$(1)/drc_magic/report.txt tests/drc_magic.tcl,\
	tclsh tests/drc_magic.tcl $(BUILD)/$(1)/drc_magic/report.txt)
$(call add_test,$(1).drc_klayout,$(BUILD)/$(1)/$(1).gds tests/kit_drc.tcl,\
	tclsh tests/kit_drc.tcl $(BUILD)/$(1)/drc_klayout $(BUILD)/$(1)/$(1).gds $(1) cell $(RUN_DRC))
$(call add_test,$(1).lvs_klayout,$(BUILD)/$(1)/lvs_klayout/run_lvs.log $(BUILD)/$(1)/layout/$(1).mag $(call cell_cdl,$(1)) $(LVS_JUDGE),\
	tclsh tests/lvs_result.tcl klayout $(BUILD)/$(1)/lvs_klayout/run_lvs.log match $(call lvs_ports,$(1),$(call cell_cdl,$(1))))
$(call add_test,$(1).lvs_netgen,$(BUILD)/$(1)/lvs_netgen/report.txt $(BUILD)/$(1)/layout/$(1).mag $(call cell_cdl,$(1)) $(LVS_JUDGE),\
	tclsh tests/lvs_result.tcl netgen $(BUILD)/$(1)/lvs_netgen/report.txt match $(call lvs_ports,$(1),$(call cell_cdl,$(1))))
$(call add_test,$(1).pex,$(BUILD)/$(1)/pex/$(1).pex.spice $(BUILD)/$(1)/cdl/checked.cdl tests/pex_netlist.tcl,\
	tclsh tests/pex_netlist.tcl $(1) $(BUILD)/$(1)/pex/$(1).pex.spice $(BUILD)/$(1)/cdl/checked.cdl)
endef
$(foreach c,$(CELLS),$(eval $(call cell_tests,$(c))))
