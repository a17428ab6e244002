# The datasheet's figures against what they claim to be (issue 18). A
# flip-flop's own figures (energy per cycle toggling and holding, setup,
# hold, setup + hold) re-measured at the page's point by the bench of
# tests/remeasure/ (tests/remeasure_figures.tcl: no code of char/ or
# sim/), per cell and corner, into $(BUILD)/<cell>/figures_<corner>/; the
# kit cells our benches run on (KIT_BENCH) likewise on the kit's netlist,
# into $(BUILD)/kit/<kit cell>/figures_<corner>/. One test per cell,
# <cell>.datasheet_agree: tests/datasheet_agree.tcl judges the committed
# page (as committed: not a prerequisite, which make would rebuild) and
# the page written again from the current figures, every figure
# against that bench, the built Liberty or the kit's Liberty, and the
# cell's rows of unmet.tsv that state a measured value. (This file comes
# after mk/views.mk, whose datasheet_inputs and datasheet_cmd it uses:
# make reads mk/*.mk in name order.)
FIG_SRC      := tests/remeasure_figures.tcl $(wildcard tests/remeasure/*.tcl) mk/corners.mk tcl/vulpes/decl.tcl char/liberty_read.tcl
DS_AGREE_SRC := tests/datasheet_agree.tcl tests/md_tables.tcl char/liberty_read.tcl tcl/vulpes/decl.tcl mk/corners.mk
# the output load the datasheets state for their energy figures (pF)
FIG_ENERGY_LOAD := 0.001
fig_measured     = $(BUILD)/$(1)/figures_$(2)/figures.tsv
kit_fig_measured = $(BUILD)/kit/$(1)/figures_$(2)/figures.tsv
# the kit cell's bench figures of CELL at CORNER, if its page has them
kit_fig_of       = $(if $(filter $(compare.$(1)),$(KIT_BENCH)),$(call kit_fig_measured,$(compare.$(1)),$(2)))

# $(call fig_rules,CELL,CORNER): flip-flops
define fig_rules
$(call fig_measured,$(1),$(2)): $(call cell_netlist,$(1)) $(call cell_tcl,$(1)) $(call cell_cdl,$(1)) $(FIG_SRC)
	tclsh tests/remeasure_figures.tcl -energy_load $(FIG_ENERGY_LOAD) $$< $(CELL_DIR) $(1) $(2) $$(@D)
endef
# $(call kit_fig_rules,KITCELL,CORNER)
define kit_fig_rules
$(call kit_fig_measured,$(1),$(2)): $(FIG_SRC) $(call kit_lib,$(2))
	tclsh tests/remeasure_figures.tcl -kit $(1) $(2) $$(@D)
endef
$(foreach k,$(CORNERS),$(foreach c,$(FLIPFLOPS),$(eval $(call fig_rules,$(c),$(k))))\
	$(foreach c,$(KIT_BENCH),$(eval $(call kit_fig_rules,$(c),$(k)))))

ds_agree_run = $(BUILD)/tests/$(1).datasheet_agree.run/$(1).md
ds_agree_corner = "$(2) lib=$(call char_build_lib,$(2)) kitlib=$(call kit_lib,$(2))$(if $(filter $(1),$(FLIPFLOPS)), bench=$(call fig_measured,$(1),$(2)))$(if $(call kit_fig_of,$(1),$(2)), kitbench=$(call kit_fig_of,$(1),$(2)))"
$(foreach c,$(CELLS),$(eval $(call add_test,$(c).datasheet_agree,\
	unmet.tsv $(DS_AGREE_SRC) $(call datasheet_inputs,$(c)) \
	$(foreach k,$(CORNERS),$(call char_build_lib,$(k)) $(if $(filter $(c),$(FLIPFLOPS)),$(call fig_measured,$(c),$(k))) $(call kit_fig_of,$(c),$(k))),\
	$(call datasheet_cmd,$(c),doc/$(c).png,$(call ds_agree_run,$(c))) && \
	tclsh tests/datasheet_agree.tcl -celldir $(CELL_DIR) -cell $(c) -page doc/$(c).md -page $(call ds_agree_run,$(c)) \
	-unmet unmet.tsv $(foreach k,$(CORNERS),-corner $(call ds_agree_corner,$(c),$(k))))))
