# Views beside the layout: abutment check (3c), LEF check (4c), Verilog
# (4d), datasheet (4e), robustness (6).

KIT_LYP := $(KIT)/libs.tech/klayout/tech/sg13g2.lyp

# --- 3c abutment: CELL beside itself, inv_1 and dfrbp_1, rows R0 and MX
$(BUILD)/%/abut/abut.gds: $$(BUILD)/$$*/$$*.gds flow/abut.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) flow/abut.py $* $< $(KIT_GDS) $@

$(foreach c,$(CELLS),$(eval $(call add_test,$(c).abut,$(BUILD)/$(c)/abut/abut.gds tests/kit_drc.tcl,\
	tclsh tests/kit_drc.tcl $(BUILD)/$(c)/abut/drc $(BUILD)/$(c)/abut/abut.gds $(c)_abut cell $(RUN_DRC))))

# --- 4c LEF: OpenROAD reads it beside the kit's tech LEF, macros checked
$(eval $(call add_test,lef.openroad,$(LIB_LEF) tests/lef_openroad.tcl flow/lef_read.tcl $(CELLS:%=$(BUILD)/%/cdl/checked.cdl),\
	tclsh tests/lef_openroad.tcl $(BUILD)/tests/lef.openroad.run $(STDCELL)/lef/sg13g2_tech.lef \
	$(STDCELL)/lef/sg13g2_stdcell.lef $(LIB_LEF) $(foreach c,$(CELLS),$(c)=$(BUILD)/$(c)/cdl/checked.cdl)))

# --- 4d Verilog: Icarus compiles it; a testbench per cell checks the function
$(eval $(call add_test,verilog.iverilog,$(LIB_V) tests/verilog_iverilog.tcl $(CELLS:%=verilog/tb/%_tb.v),\
	tclsh tests/verilog_iverilog.tcl $(BUILD)/tests/verilog.iverilog.run $(LIB_V) \
	$(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v $(CELLS:%=verilog/tb/%_tb.v)))

# --- 4e datasheet: doc/CELL.md and doc/CELL.png (both committed)
$(BUILD)/%/png/layout.png: $$(BUILD)/$$*/$$*.gds flow/png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) flow/png.py $* $< $(KIT_LYP) $@

$(CELLS:%=doc/%.png): doc/%.png: $(BUILD)/%/png/layout.png
	cp $< $@

datasheet_inputs = doc/datasheet.tcl flow/lef_read.tcl doc/$(1).about.tcl $(LIB_LEF) \
	$(foreach k,$(CORNERS),$(call cell_figures,$(1),$(k)) $(call ref_figures,$(k)))
datasheet_cmd = tclsh doc/datasheet.tcl -cell $(1) -about doc/$(1).about.tcl -lef $(LIB_LEF) \
	-ref $(datasheet_ref) -reflef $(STDCELL)/lef/sg13g2_stdcell.lef -png $(2) -out $(3) \
	$(foreach k,$(CORNERS),-corner "$(k) $(corner_mos.$(k)) $(corner_vdd.$(k)) $(corner_temp.$(k)) \
	$(call cell_figures,$(1),$(k)) $(call ref_figures,$(k))")

$(CELLS:%=doc/%.md): doc/%.md: $$(call datasheet_inputs,$$*) doc/%.png
	$(call datasheet_cmd,$*,doc/$*.png,$@)

VIEWS += $(CELLS:%=doc/%.md)

# the test writes the page again from the same figures: it and the picture
# of the current layout must be the committed ones, byte for byte, and
# the page complete
ds_run = $(BUILD)/tests/$(1).datasheet.run/$(1).md
$(foreach c,$(CELLS),$(eval $(call add_test,$(c).datasheet,$(call datasheet_inputs,$(c)) $(BUILD)/$(c)/png/layout.png \
	tests/datasheet_check.tcl tests/same_as_committed.tcl,\
	$(call datasheet_cmd,$(c),doc/$(c).png,$(call ds_run,$(c))) && \
	tclsh tests/same_as_committed.tcl $(call ds_run,$(c))=doc/$(c).md $(BUILD)/$(c)/png/layout.png=doc/$(c).png && \
	tclsh tests/datasheet_check.tcl $(call ds_run,$(c)) $(BUILD)/$(c)/png/layout.png)))

# --- 6 robustness
$(eval $(call add_test,robust.nokit,tests/robust_nokit.tcl,\
	tclsh tests/robust_nokit.tcl $(BUILD)/tests/robust.nokit.run $(PYTHON_EXE)))
# one cell's CDL is enough to exercise the checker and the build around it
$(eval $(call add_test,robust.bad_cdl,tests/robust_bad_cdl.tcl,\
	tclsh tests/robust_bad_cdl.tcl $(BUILD)/tests/robust.bad_cdl.run $(firstword $(CELLS))))
