# Layout from source, its sign-off, extraction and LEF; one run folder per
# step under $(BUILD)/<cell>/. A sign-off step always writes its report;
# the tests (mk/signoff.mk) read the reports and decide.
LAYOUT_LIB := $(wildcard tcl/vulpes/*.tcl)

# Magic on a built cell: $(call magic_on,CELL,SCRIPT), output in the rule's folder
magic_on = VS_CELL=$(1) VS_MAG=$(abspath $(BUILD)/$(1)/layout) VS_OUT=$(abspath $(@D)) \
	$(MAGIC) $(2) > $(@D)/magic.log 2>&1

# (the judge of a cell's LVS and its port order: mk/kit.mk, lvs_ports)
# LVS in a rule's own folder, $(@D), made empty first, of cell CELL:
# $(call lvs_netgen,EXTRACTED.spice,NETLIST,CELL) writes report.txt;
# $(call lvs_klayout,GDS,NETLIST,CELL) the kit's deck on the GDS, its log
# ending with run_lvs.py's exit status (the runners exit 0 on a mismatch:
# tests/lvs_result.tcl reads the reports)
lvs_netgen = rm -rf $(@D) && mkdir -p $(@D) && cd $(@D) && \
	netgen -batch lvs "$(abspath $(1)) $(3)" "$(abspath $(2)) $(3)" $(NETGEN_SETUP) report.txt > netgen.log 2>&1
lvs_klayout = rm -rf $(@D) && mkdir -p $(@D) && \
	$(RUN_LVS) --layout=$(abspath $(1)) --netlist=$(abspath $(2)) --topcell=$(3) --run_dir=$(abspath $(@D)) > $@.tmp 2>&1; \
	echo "run_lvs.py exit status $$?" >> $@.tmp; mv $@.tmp $@

# $(call cell_rules,CELL)
define cell_rules

# layout: Magic runs the cell's Tcl floorplan
$(BUILD)/$(1)/layout/$(1).gds $(BUILD)/$(1)/layout/$(1).mag &: $(call cell_tcl,$(1)) $(LAYOUT_LIB) flow/magic_layout.tcl
	rm -rf $$(@D) && mkdir -p $$(@D)
	VS_CELL=$(1) VS_SRC=$$< VS_OUT=$$(abspath $$(@D)) \
		$(MAGIC) flow/magic_layout.tcl > $$(@D)/magic.log 2>&1 || { cat $$(@D)/magic.log; exit 1; }
	@test -s $$(@D)/$(1).gds && test -s $$(@D)/$(1).mag || { echo "$$<: no GDS or .mag written"; exit 1; }
$(BUILD)/$(1)/$(1).gds: $(BUILD)/$(1)/layout/$(1).gds
	cp $$< $$@

# DRC: Magic (full style); the kit's KLayout deck runs in its test
$(BUILD)/$(1)/drc_magic/report.txt: $(BUILD)/$(1)/layout/$(1).mag flow/magic_drc.tcl
	rm -rf $$(@D) && mkdir -p $$(@D)
	$$(call magic_on,$(1),flow/magic_drc.tcl)

# extraction: devices only (for netgen) and with parasitic capacitance
# (the netlist every bench simulates)
$(BUILD)/$(1)/pex/$(1).lvs.spice $(BUILD)/$(1)/pex/$(1).pex.spice &: $(BUILD)/$(1)/layout/$(1).mag flow/magic_extract.tcl flow/magic_extract_views.tcl
	rm -rf $$(@D) && mkdir -p $$(@D)
	$$(call magic_on,$(1),flow/magic_extract.tcl)
	@test -s $$(@D)/$(1).lvs.spice && test -s $$(@D)/$(1).pex.spice

# LVS: netgen on Magic's extraction, the kit's KLayout deck on the GDS
# (its log ends with run_lvs.py's exit status)
$(BUILD)/$(1)/lvs_netgen/report.txt: $(BUILD)/$(1)/pex/$(1).lvs.spice $(BUILD)/$(1)/cdl/checked.cdl
	$$(call lvs_netgen,$$<,$$(word 2,$$^),$(1))
$(BUILD)/$(1)/lvs_klayout/run_lvs.log: $(BUILD)/$(1)/$(1).gds $(BUILD)/$(1)/cdl/checked.cdl
	$$(call lvs_klayout,$$<,$$(word 2,$$^),$(1))

# LEF abstract by Magic
$(BUILD)/$(1)/lef/$(1).lef: $(BUILD)/$(1)/layout/$(1).mag flow/magic_lef.tcl
	rm -rf $$(@D) && mkdir -p $$(@D)
	$$(call magic_on,$(1),flow/magic_lef.tcl)
	@test -s $$@
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

# the library LEF from every cell's abstract, copied to lef/ (committed)
$(BUILD)/$(LIB_LEF): $(foreach c,$(CELLS),$(BUILD)/$(c)/lef/$(c).lef) flow/lef_lib.tcl
	@mkdir -p $(@D)
	tclsh flow/lef_lib.tcl $@ $(filter %.lef,$^)
$(LIB_LEF): $(BUILD)/$(LIB_LEF)
	cp $< $@

VIEWS += $(LIB_LEF)
$(eval $(call add_test,lef.reproducible,$(BUILD)/$(LIB_LEF) tests/same_as_committed.tcl,\
	tclsh tests/same_as_committed.tcl $(BUILD)/$(LIB_LEF)=$(LIB_LEF)))
