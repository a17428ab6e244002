# Every Liberty entry re-measured by a bench of its own (tests/remeasure.tcl
# and tests/remeasure/: no code of char/ or sim/) at one point between the
# tables' indexes, with what the cell does (truth table, arcs' senses,
# capturing edge), per cell and corner, into
# $(BUILD)/<cell>/remeasure_<corner>/measured.tsv; tests/liberty_agree.tcl
# judges the corner's Liberty against it, tests/verilog_behaviour.tcl the
# Verilog's specify block against the typical one. Damaged copies of each
# cell's Liberty entries (tests/liberty_damage.tcl, in
# $(BUILD)/damage/<cell>/liberty_<kind>/ beside mk/damage.mk's copies)
# must fail that judge against the typical corner's measurements.
REMEASURE_SRC := tests/remeasure.tcl $(wildcard tests/remeasure/*.tcl) mk/corners.mk tcl/vulpes/decl.tcl
AGREE_SRC     := tests/liberty_agree.tcl tests/liberty_behaviour.tcl char/liberty_read.tcl tcl/vulpes/decl.tcl
LIB_DAMAGES   := delay_halved rise_fall_swapped hold_for_setup cap_doubled min_for_max \
	sense_flipped edge_swapped function_inverted roles_swapped
remeasured     = $(BUILD)/$(1)/remeasure_$(2)/measured.tsv

# $(call remeasure_rules,CELL,CORNER)
define remeasure_rules
$(call remeasured,$(1),$(2)): $(call cell_netlist,$(1)) $(call cell_tcl,$(1)) $(call cell_cdl,$(1)) $(REMEASURE_SRC)
	tclsh tests/remeasure.tcl $$< $(CELL_DIR) $(1) $(2) $$(@D)

$(call add_test,$(1).liberty_remeasure_$(2),$(call remeasured,$(1),$(2)) $(call char_build_lib,$(2)) $(AGREE_SRC),\
	tclsh tests/liberty_agree.tcl $(call char_build_lib,$(2)) $(1) $(call remeasured,$(1),$(2)))
endef
$(foreach c,$(CELLS),$(eval $(call add_test,$(c).verilog_remeasure,$(call remeasured,$(c),typ) $(BUILD)/$(LIB_V) tests/verilog_behaviour.tcl,\
	tclsh tests/verilog_behaviour.tcl $(BUILD)/$(LIB_V) $(c) $(call remeasured,$(c),typ))))
$(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(eval $(call remeasure_rules,$(c),$(k)))))

$(foreach c,$(CELLS),$(foreach d,$(LIB_DAMAGES),$(eval $(call add_test,$(c).damage_liberty_$(d),\
	$(call remeasured,$(c),typ) $(call char_build_lib,typ) tests/liberty_damage.tcl $(AGREE_SRC),\
	tclsh tests/liberty_damage.tcl $(d) $(call char_build_lib,typ) $(c) $(call remeasured,$(c),typ) \
	$(BUILD)/damage/$(c)/liberty_$(d)))))
