# Views beside the layout: abutment, LEF check, datasheet, robustness.


# --- abutment: CELL beside itself, inv_1 and dfrbp_1, rows R0 and MX
$(BUILD)/%/abut/abut.gds: $$(BUILD)/$$*/$$*.gds flow/abut.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) flow/abut.py $* $< $(KIT_GDS) $@

$(foreach c,$(CELLS),$(eval $(call add_test,$(c).abut,$(BUILD)/$(c)/abut/abut.gds tests/kit_drc.tcl,\
	tclsh tests/kit_drc.tcl $(BUILD)/$(c)/abut/drc $(BUILD)/$(c)/abut/abut.gds $(c)_abut cell $(RUN_DRC))))

# --- LEF: OpenROAD reads it beside the kit's tech LEF, macros checked
$(eval $(call add_test,lef.openroad,$(BUILD)/$(LIB_LEF) tests/lef_openroad.tcl flow/lef_read.tcl $(CELLS:%=$(BUILD)/%/cdl/checked.cdl),\
	tclsh tests/lef_openroad.tcl $(BUILD)/tests/lef.openroad.run $(STDCELL)/lef/sg13g2_tech.lef \
	$(STDCELL)/lef/sg13g2_stdcell.lef $(BUILD)/$(LIB_LEF) $(CELL_DIR)))

# --- datasheet: doc/CELL.md and doc/CELL.png (both committed), and the
# README's cell table written from the same figures
$(BUILD)/%/png/layout.png: $$(BUILD)/$$*/$$*.gds flow/png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) flow/png.py $* $< $(KIT_LYP) $@

$(CELLS:%=doc/%.png): doc/%.png: $(BUILD)/%/png/layout.png
	cp $< $@

datasheet_inputs = doc/datasheet.tcl flow/lef_read.tcl $(BENCH_SRC) $(call cell_tcl,$(1)) $(call cell_cdl,$(1)) \
	$(BUILD)/$(LIB_LEF) $(KIT_LEF) \
	$(foreach k,$(CORNERS),$(call cell_figures,$(1),$(k)) $(call ref_figures,$(1),$(k)) $(call kit_figures,$(1),$(k)))
datasheet_cmd = tclsh doc/datasheet.tcl -celldir $(CELL_DIR) -cell $(1) -lef $(BUILD)/$(LIB_LEF) \
	-reflef $(KIT_LEF) -png $(2) -out $(3) \
	$(foreach k,$(CORNERS),-corner "$(k) $(call cell_figures,$(1),$(k)) $(call ref_figures,$(1),$(k)) $(call kit_figures,$(1),$(k))")

$(CELLS:%=doc/%.md): doc/%.md: $$(call datasheet_inputs,$$*) doc/%.png
	$(call datasheet_cmd,$*,doc/$*.png,$@)

VIEWS += $(CELLS:%=doc/%.md)

# the test writes the page again from the same figures: it and the picture
# of the current layout must be the committed ones, byte for byte, and
# the page complete
ds_run = $(BUILD)/tests/$(1).datasheet.run/$(1).md
$(foreach c,$(CELLS),$(eval $(call add_test,$(c).datasheet,$(call datasheet_inputs,$(c)) $(BUILD)/$(c)/png/layout.png \
	tests/datasheet_check.tcl tests/md_tables.tcl tests/same_as_committed.tcl,\
	$(call datasheet_cmd,$(c),doc/$(c).png,$(call ds_run,$(c))) && \
	tclsh tests/same_as_committed.tcl $(call ds_run,$(c))=doc/$(c).md $(BUILD)/$(c)/png/layout.png=doc/$(c).png && \
	tclsh tests/datasheet_check.tcl $(call ds_run,$(c)) $(BUILD)/$(c)/png/layout.png)))

# the README's cell table, from the committed datasheets
README_INPUTS := doc/readme.tcl $(foreach c,$(CELLS),doc/$(c).md doc/$(c).png)
readme_cmd = tclsh doc/readme.tcl $(1) -readme README.md -celldir $(CELL_DIR) -doc doc -corners "$(SIM_CORNERS)"
README.md: $(README_INPUTS)
	$(call readme_cmd)
VIEWS += README.md
$(eval $(call add_test,readme.table,$(README_INPUTS) README.md,$(call readme_cmd,-check)))
# the README's CI time, as flow/ci_time.sh measured it (doc/ci-time.md),
# within the budget: two thirds of CI's 60 minutes on its 2 cores
CI_BUDGET := 40
$(eval $(call add_test,readme.ci_time,README.md doc/ci-time.md tests/ci_time.tcl,\
	tclsh tests/ci_time.tcl README.md doc/ci-time.md $(CI_BUDGET)))

# --- robustness
$(eval $(call add_test,robust.nokit,tests/robust_nokit.tcl,\
	tclsh tests/robust_nokit.tcl $(BUILD)/tests/robust.nokit.run $(PYTHON_EXE) $(CELL_DIR) $(firstword $(CELLS))))
# one cell's CDL is enough to exercise the checker and the build around it
$(eval $(call add_test,robust.bad_cdl,tests/robust_bad_cdl.tcl,\
	tclsh tests/robust_bad_cdl.tcl $(BUILD)/tests/robust.bad_cdl.run $(CELL_DIR) $(firstword $(CELLS))))
# a cell copied under another name, with no other edit, gets every view
# (the first cell without state: the cheapest to characterise)
RENAMED_FROM := $(firstword $(COMBS) $(CELLS))
$(eval $(call add_test,robust.renamed_copy,tests/renamed_copy.tcl,\
	tclsh tests/renamed_copy.tcl $(BUILD)/tests/robust.renamed_copy.run $(CELL_DIR) $(RENAMED_FROM)))
