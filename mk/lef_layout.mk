# The LEF against the layout (tests/lef_layout.py), per cell: the library
# LEF's macro against the cell's GDS and CDL. And its damage: a copy of
# the library LEF with one pin's rectangle moved off its shape, made by
# tests/lef_edit.tcl in the cell's own run folder, which the check must
# reject for that rectangle (tests/lef_damage.tcl names what caught it).
LEF_LAYOUT_SRC := tests/lef_layout.py tests/kit_layers.py

lef_layout_cmd = $(PYTHON_EXE) tests/lef_layout.py $(1) $(2) $(BUILD)/$(1)/$(1).gds $(BUILD)/$(1)/cdl/checked.cdl $(KIT_LYP)
lef_damage_dir = $(BUILD)/$(1)/lef_damage

define lef_layout_tests
$(call add_test,$(1).lef_layout,$(BUILD)/$(LIB_LEF) $(BUILD)/$(1)/$(1).gds $(BUILD)/$(1)/cdl/checked.cdl $(LEF_LAYOUT_SRC),\
	$(call lef_layout_cmd,$(1),$(BUILD)/$(LIB_LEF)))

$(call lef_damage_dir,$(1))/$(LIBNAME).lef $(call lef_damage_dir,$(1))/damage.txt &: $(BUILD)/$(LIB_LEF) tests/lef_edit.tcl
	@mkdir -p $$(@D)
	tclsh tests/lef_edit.tcl $(BUILD)/$(LIB_LEF) $(call lef_damage_dir,$(1))/$(LIBNAME).lef $(1) off > $(call lef_damage_dir,$(1))/damage.txt

$(call add_test,$(1).damage_lef_pin,$(call lef_damage_dir,$(1))/$(LIBNAME).lef $(call lef_damage_dir,$(1))/damage.txt \
	$(BUILD)/$(1)/$(1).gds $(BUILD)/$(1)/cdl/checked.cdl $(LEF_LAYOUT_SRC) tests/lef_damage.tcl,\
	tclsh tests/lef_damage.tcl $(call lef_damage_dir,$(1))/damage.txt $(call lef_layout_cmd,$(1),$(call lef_damage_dir,$(1))/$(LIBNAME).lef))
endef
$(foreach c,$(CELLS),$(eval $(call lef_layout_tests,$(c))))
