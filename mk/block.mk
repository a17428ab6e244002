# --- 5 block: block/spine, an 8-bit counter of kit cells sampled by
# dtsaff_1, through OpenROAD-flow-scripts on ihp-sg13g2, the kit's fill,
# DRC and LVS, and OpenSTA at the CI corners. `make block` builds it.
FLOW_HOME ?= /opt/orfs/flow
BLOCK      := spine
BLOCK_SRC  := block/$(BLOCK)
BLOCK_DIR  := $(BUILD)/block/$(BLOCK)
BLOCK_WORK := $(BLOCK_DIR)/orfs
BLOCK_RES  := $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK)/base
BLOCK_REP  := $(BLOCK_WORK)/reports/ihp-sg13g2/$(BLOCK)/base
BLOCK_GDS  := $(BLOCK_DIR)/$(BLOCK).gds
BLOCK_CDL  := $(BLOCK_DIR)/lvs/$(BLOCK).cdl
# the project cell the block samples with, and how many the RTL places
BLOCK_SA       := dtsaff_1
BLOCK_SA_COUNT := 8
BLOCK_SA_CDL   := cells/$(BLOCK_SA)/$(BLOCK_SA).cdl
# clock period (ns) the sign-off must meet; block/spine/config.mk states
# the same for the flow, and the STA tests check the two agree
BLOCK_CLOCK_PERIOD := 2.5
block_lib = lib/$(LIBNAME)_$(corner_lib.$(1)).lib
BLOCK_INPUTS := $(wildcard $(BLOCK_SRC)/*) lef/$(LIBNAME).lef \
	$(call block_lib,typ) $(call block_lib,slow) $(BUILD)/$(BLOCK_SA)/$(BLOCK_SA).gds

.PHONY: block
block: $(BLOCK_GDS) $(BLOCK_CDL)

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

$(BLOCK_CDL): $(BLOCK_DIR)/flow.done block/lvs_cdl.tcl $(BLOCK_SA_CDL)
	@mkdir -p $(@D)
	env BLOCK_ODB=$(BLOCK_RES)/6_final.odb BLOCK_CDL=$@ \
		BLOCK_MASTERS="$(STDCELL)/cdl/sg13g2_stdcell.cdl $(abspath $(BLOCK_SA_CDL))" \
		openroad -no_init -no_splash -exit block/lvs_cdl.tcl > $(@D)/lvs_cdl.log 2>&1

$(eval $(call add_test,block.route,$(BLOCK_DIR)/flow.done tests/block_route.tcl tests/block_facts.tcl block/route_facts.tcl,\
	tclsh tests/block_route.tcl $(BUILD)/tests/block.route.run $(BLOCK_RES)/6_final.odb $(BLOCK_REP)/5_route_drc.rpt))

$(eval $(call add_test,block.sa_count,$(BLOCK_DIR)/flow.done tests/block_cells.tcl tests/block_facts.tcl block/route_facts.tcl,\
	tclsh tests/block_cells.tcl $(BUILD)/tests/block.sa_count.run $(BLOCK_RES)/6_final.odb $(BLOCK_SA) $(BLOCK_SA_COUNT)))

$(eval $(call add_test,block.drc,$(BLOCK_GDS) tests/kit_drc.tcl,\
	tclsh tests/kit_drc.tcl $(BUILD)/tests/block.drc.run $(BLOCK_GDS) $(BLOCK) chip $(RUN_DRC)))

$(eval $(call add_test,block.lvs,$(BLOCK_GDS) $(BLOCK_CDL) tests/block_lvs.tcl,\
	tclsh tests/block_lvs.tcl $(BUILD)/tests/block.lvs.run $(BLOCK_GDS) $(BLOCK_CDL) $(BLOCK) $(RUN_LVS)))

# one test per CI corner: the kit's Liberty and ours at that corner
$(foreach k,$(CORNERS),$(eval $(call add_test,block.sta_$(k),$(BLOCK_DIR)/flow.done tests/block_sta.tcl tests/block_facts.tcl block/sta_facts.tcl $(call block_lib,$(k)),\
	tclsh tests/block_sta.tcl $(BUILD)/tests/block.sta_$(k).run $(BLOCK_CLOCK_PERIOD) $(BLOCK_SA) $(BLOCK_SA_COUNT) \
	$(BLOCK_RES)/6_final.v $(BLOCK_RES)/6_final.spef $(BLOCK_RES)/6_final.sdc $(BLOCK) \
	$(STDCELL)/lib/sg13g2_stdcell_$(corner_lib.$(k)).lib $(call block_lib,$(k)))))
