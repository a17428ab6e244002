# --- block/spine, an 8-bit counter of kit cells through project cells,
# through OpenROAD-flow-scripts on ihp-sg13g2, the kit's fill, DRC and
# LVS, and OpenSTA at every sign-off corner, each with its own
# extraction. `make block` builds it.
FLOW_HOME ?= /opt/orfs/flow
BLOCK      := spine
BLOCK_SRC  := block/$(BLOCK)
BLOCK_DIR  := $(BUILD)/block/$(BLOCK)
BLOCK_WORK := $(BLOCK_DIR)/orfs
BLOCK_RES  := $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK)/base
BLOCK_REP  := $(BLOCK_WORK)/reports/ihp-sg13g2/$(BLOCK)/base
BLOCK_GDS  := $(BLOCK_DIR)/$(BLOCK).gds
BLOCK_CDL  := $(BLOCK_DIR)/lvs/$(BLOCK).cdl
# the project cells the RTL instantiates, CELL:COUNT, as the block's
# config.mk states them
BLOCK_CELLS := $(shell sed -n 's/^VULPES_CELLS *= *//p' $(BLOCK_SRC)/config.mk)
block_cell_names := $(foreach c,$(BLOCK_CELLS),$(word 1,$(subst :, ,$(c))))
BLOCK_CDLS := $(foreach c,$(block_cell_names),$(BUILD)/$(c)/cdl/checked.cdl)
BLOCK_LOGS := $(BLOCK_WORK)/logs/ihp-sg13g2/$(BLOCK)/base
# the sign-off corners and each one's OpenRCX rules: BLOCK_CORNERS, block_rc.<corner>
include $(BLOCK_SRC)/signoff.mk
RCX_DIR := $(KIT)/libs.tech/librelane/openrcx
# block/spine/config.mk reads the Liberty of every corner; the sign-off
# table is not the flow's
BLOCK_INPUTS := $(filter-out $(BLOCK_SRC)/signoff.mk,$(wildcard $(BLOCK_SRC)/*)) $(LIB_LEF) \
	$(foreach k,$(CORNERS),$(call lib_file,$(k))) $(foreach c,$(block_cell_names),$(BUILD)/$(c)/$(c).gds)

.PHONY: block
block: $(BLOCK_GDS) $(BLOCK_CDL) $(BLOCK_DIR)/route_facts.txt

# ORFS from synthesis to the final GDS; a make inside make, without the
# calling make's flags or jobserver. Log in $(BLOCK_DIR)/flow.log.
$(BLOCK_DIR)/flow.done: $(BLOCK_INPUTS)
	rm -rf $(BLOCK_WORK) $@
	@mkdir -p $(BLOCK_DIR)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath $(BLOCK_SRC)/config.mk) WORK_HOME=$(abspath $(BLOCK_WORK)) \
		VULPES_ROOT=$(abspath .) VULPES_BUILD=$(abspath $(BUILD)) NUM_CORES=2 \
		> $(BLOCK_DIR)/flow.log 2>&1 || { tail -30 $(BLOCK_DIR)/flow.log; exit 1; }
	touch $@

# the final GDS: ORFS's, with the kit's Activ, GatPoly and metal fill
$(BLOCK_GDS): $(BLOCK_DIR)/flow.done block/fill.py
	klayout -zz -r block/fill.py -rd output_file=$(abspath $@) $(BLOCK_RES)/6_final.gds

$(BLOCK_CDL): $(BLOCK_DIR)/flow.done block/lvs_cdl.tcl $(BLOCK_CDLS)
	@mkdir -p $(@D)
	env BLOCK_ODB=$(BLOCK_RES)/6_final.odb BLOCK_CDL=$@ \
		BLOCK_MASTERS="$(STDCELL)/cdl/sg13g2_stdcell.cdl $(abspath $(BLOCK_CDLS))" \
		openroad -no_init -no_splash -exit block/lvs_cdl.tcl > $(@D)/lvs_cdl.log 2>&1

# what the routed database holds, for the route and cell-count tests
$(BLOCK_DIR)/route_facts.txt: $(BLOCK_DIR)/flow.done block/route_facts.tcl
	env BLOCK_ODB=$(BLOCK_RES)/6_final.odb BLOCK_MASTERS="$(block_cell_names)" \
		openroad -no_init -no_splash -exit block/route_facts.tcl > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	mv $@.tmp $@

# the kit's LVS in deep mode; its log ends with run_lvs.py's exit status
$(BLOCK_DIR)/lvs_klayout/run_lvs.log: $(BLOCK_GDS) $(BLOCK_CDL)
	rm -rf $(@D) && mkdir -p $(@D)
	$(RUN_LVS) --layout=$(abspath $(BLOCK_GDS)) --netlist=$(abspath $(BLOCK_CDL)) --topcell=$(BLOCK) \
		--run_dir=$(abspath $(@D)) --run_mode=deep > $@.tmp 2>&1; echo "run_lvs.py exit status $$?" >> $@.tmp; mv $@.tmp $@

$(eval $(call add_test,block.route,$(BLOCK_DIR)/route_facts.txt tests/block_route.tcl tests/block_facts.tcl,\
	tclsh tests/block_route.tcl $(BLOCK_DIR)/route_facts.txt $(BLOCK_REP)/5_route_drc.rpt))

$(eval $(call add_test,block.cells,$(BLOCK_DIR)/route_facts.txt tests/block_cells.tcl tests/block_facts.tcl,\
	tclsh tests/block_cells.tcl $(BLOCK_DIR)/route_facts.txt $(CELL_DIR) $(BLOCK_CELLS)))

$(eval $(call add_test,block.drc,$(BLOCK_GDS) tests/kit_drc.tcl,\
	tclsh tests/kit_drc.tcl $(BUILD)/tests/block.drc.run $(BLOCK_GDS) $(BLOCK) chip $(RUN_DRC)))

$(eval $(call add_test,block.lvs,$(BLOCK_DIR)/lvs_klayout/run_lvs.log tests/lvs_result.tcl,\
	tclsh tests/lvs_result.tcl klayout $(BLOCK_DIR)/lvs_klayout/run_lvs.log match))

# Sign-off, per corner of block/spine/signoff.mk: the routed block
# extracted with that corner's OpenRCX rules, then OpenSTA with the kit's
# Liberty and ours at that corner and that SPEF. Each writes its facts
# (block/sta_facts.tcl) and the constraints it read back, for the tests.
block_spef = $(BLOCK_DIR)/spef/$(1).spef
block_sta  = $(BLOCK_DIR)/sta_$(1)
define block_corner_rules
$(call block_spef,$(1)): $(BLOCK_DIR)/flow.done block/extract_spef.tcl $(BLOCK_SRC)/signoff.mk
	@mkdir -p $$(@D)
	env BLOCK_ODB=$(BLOCK_RES)/6_final.odb BLOCK_RULES=$(RCX_DIR)/ihp-sg13g2.$(block_rc.$(1)).magic.rules BLOCK_SPEF=$$@ \
		openroad -no_init -no_splash -exit block/extract_spef.tcl > $$(@D)/$(1).log 2>&1 || { cat $$(@D)/$(1).log; exit 1; }
$(call block_sta,$(1))/facts.txt: $(call block_spef,$(1)) block/sta_facts.tcl $(call lib_file,$(1))
	rm -rf $$(@D) && mkdir -p $$(@D)
	env BLOCK_LIBS="$(call kit_lib,$(1)) $(call lib_file,$(1))" BLOCK_NETLIST=$(BLOCK_RES)/6_final.v \
		BLOCK_SPEF=$(call block_spef,$(1)) BLOCK_SDC=$(BLOCK_RES)/6_final.sdc BLOCK_TOP=$(BLOCK) \
		BLOCK_MASTERS="$(block_cell_names)" BLOCK_VDDH=$(corner_vddh.$(1)) \
		BLOCK_READBACK=$$(@D)/readback.sdc BLOCK_REPORT=$$(@D)/report.txt \
		sta -no_init -no_splash -exit block/sta_facts.tcl > $$@.tmp 2>&1 || { cat $$@.tmp; exit 1; }
	mv $$@.tmp $$@
$(eval $(call add_test,block.sta_$(1),$(call block_sta,$(1))/facts.txt tests/block_sta.tcl tests/block_facts.tcl,\
	tclsh tests/block_sta.tcl $(call block_sta,$(1))/facts.txt $(block_cell_names)))
endef
$(foreach k,$(BLOCK_CORNERS),$(eval $(call block_corner_rules,$(k))))

# the sign-off as the block's files and the STA runs use it, against the
# table of ../shared/SPEC.md (absent, the test says so)
BLOCK_SPEC := ../shared/SPEC.md
$(eval $(call add_test,block.signoff_values,$(wildcard $(BLOCK_SPEC)) $(BLOCK_SRC)/config.mk \
	$(foreach k,$(BLOCK_CORNERS),$(call block_sta,$(k))/facts.txt) tests/block_signoff.tcl tests/block_facts.tcl,\
	tclsh tests/block_signoff.tcl $(BLOCK_SPEC) $(BLOCK_SRC)/config.mk $(BLOCK_LOGS)/5_2_route.log \
	$(foreach k,$(BLOCK_CORNERS),$(k)=$(call block_sta,$(k))/facts.txt=$(call block_sta,$(k))/readback.sdc=$(BLOCK_DIR)/spef/$(k).log)))
