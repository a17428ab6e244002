# Damaged copies of every cell's built GDS (flow/damage.py), each in
# $(BUILD)/damage/<cell>/<damage>/, which the project's own checks must
# reject; tests/damage_caught.tcl judges the logs and names the check
# that caught each one, and damage.report lists them all.
#   space_<layer>  one space 0.01 um under the kit's rule: kit DRC must
#                  name that rule and no other
#   space_at_rule  the same edges at exactly the minimum: kit DRC clean
#   contact        the only Cont of a node removed: both LVS runners fail
#   swap, cut      two inputs exchanged (flow/damage_pairs.tcl picks
#                  them), an inner node cut: both LVS runners and the
#                  extracted simulation at typ fail. A cell no exchange of
#                  whose inputs changes its logic: NOT APPLICABLE, checked
#                  from its declaration and, with two inputs or more, by
#                  the simulation of its first pair exchanged agreeing
#   control        no damage, through the same steps: all must pass
# LVS and simulation read Magic's extraction of the copy's GDS
# (flow/magic_extract_gds.tcl).

DRC_DECK := $(KIT)/libs.tech/klayout/tech/drc
# each space damage: its name and the kit rule cut
DAMAGE_SPACE := metal1:M1.b gatpoly:Gat.b activ:Act.b
space_names := $(foreach s,$(DAMAGE_SPACE),space_$(word 1,$(subst :, ,$(s))))
space_rules := $(foreach s,$(DAMAGE_SPACE),$(word 2,$(subst :, ,$(s))))
damage_dir = $(BUILD)/damage/$(1)/$(2)
DAMAGE_JUDGE := tests/damage_caught.tcl $(LVS_JUDGE)
MAGIC_GDS := flow/magic_extract_gds.tcl flow/magic_extract_views.tcl tcl/vulpes/decl.tcl

# the inputs each cell's swap exchanges: swap.<cell> (the logic changes),
# swap_same.<cell> (no pair changes it: the first pair), or neither. The
# CDL checker runs first: a fault in a CDL is reported at its line.
$(BUILD)/damage/pairs.mk: $(foreach c,$(CELLS),$(call cell_tcl,$(c)) $(BUILD)/$(c)/cdl/checked.cdl) \
		flow/damage_pairs.tcl tcl/vulpes/decl.tcl
	tclsh flow/damage_pairs.tcl $(CELL_DIR) $@ $(CELLS)
include $(BUILD)/damage/pairs.mk
swap_pair = $(or $(swap.$(1)),$(swap_same.$(1)))

# $(call damage_copy,CELL,DAMAGE,ARGS): the damaged GDS and what changed
define damage_copy
$(call damage_dir,$(1),$(2))/$(1).gds $(call damage_dir,$(1),$(2))/change.txt &: $(BUILD)/$(1)/$(1).gds flow/damage.py
	$(PYTHON_EXE) flow/damage.py $(1) $$< $$(@D) $(DRC_DECK) $(3)
endef

# $(call damage_drc,CELL,DAMAGE): the kit DRC on the copy (run in
# drc/run); its output, drc/drc.out, ends with kit_drc.tcl's exit status
define damage_drc
$(call damage_dir,$(1),$(2))/drc/drc.out: $(call damage_dir,$(1),$(2))/$(1).gds tests/kit_drc.tcl
	rm -rf $$(@D) && mkdir -p $$(@D)
	tclsh tests/kit_drc.tcl $$(@D)/run $$< $(1) cell $(RUN_DRC) > $$@.tmp 2>&1; \
		echo "kit_drc.tcl exit status $$$$?" >> $$@.tmp; mv $$@.tmp $$@
endef

# $(call damage_lvs,CELL,DAMAGE): Magic's extraction of the copy, netgen
# on it, the kit's KLayout LVS on the GDS, the extracted simulation at typ
# (run in equiv/run; its output, equiv/equiv.out, ends with its exit status)
define damage_lvs
$(call damage_dir,$(1),$(2))/pex/$(1).lvs.spice $(call damage_dir,$(1),$(2))/pex/$(1).pex.spice &: \
		$(call damage_dir,$(1),$(2))/$(1).gds $(call cell_cdl,$(1)) $(MAGIC_GDS)
	rm -rf $$(@D) && mkdir -p $$(@D)
	VS_CELL=$(1) VS_GDS=$$(abspath $$<) VS_CDL=$$(abspath $(call cell_cdl,$(1))) VS_OUT=$$(abspath $$(@D)) \
		$(MAGIC) flow/magic_extract_gds.tcl > $$(@D)/magic.log 2>&1 || { cat $$(@D)/magic.log; exit 1; }
	@test -s $$(@D)/$(1).lvs.spice && test -s $$(@D)/$(1).pex.spice
$(call damage_dir,$(1),$(2))/lvs_netgen/report.txt: $(call damage_dir,$(1),$(2))/pex/$(1).lvs.spice $(BUILD)/$(1)/cdl/checked.cdl
	$$(call lvs_netgen,$$<,$$(word 2,$$^),$(1))
$(call damage_dir,$(1),$(2))/lvs_klayout/run_lvs.log: $(call damage_dir,$(1),$(2))/$(1).gds $(BUILD)/$(1)/cdl/checked.cdl
	$$(call lvs_klayout,$$<,$$(word 2,$$^),$(1))
$(call damage_dir,$(1),$(2))/equiv/equiv.out: $(call damage_dir,$(1),$(2))/pex/$(1).pex.spice $(BUILD)/$(LIB_V) $(SIM_SRC)
	rm -rf $$(@D) && mkdir -p $$(@D)
	tclsh sim/equiv.tcl $$< $(CELL_DIR) $(1) typ $$(@D)/run $(BUILD)/$(LIB_V) > $$@.tmp 2>&1; \
		echo "equiv.tcl exit status $$$$?" >> $$@.tmp; mv $$@.tmp $$@
endef

# the logs of LVS (and simulation, with EQUIV) of a DAMAGE: $(call damage_logs,CELL,DAMAGE,EQUIV)
damage_logs = $(foreach f,lvs_klayout/run_lvs.log lvs_netgen/report.txt $(3),$(call damage_dir,$(1),$(2))/$(f))
# $(call damage_test,CELL,DAMAGE,LOGS,JUDGE): the test of a damage: what
# changed, then tests/damage_caught.tcl JUDGE LOGS; LVS is judged with the
# layout's port order against the CDL's ($(call damage_ports,CELL))
damage_ports = $(call lvs_ports,$(1),$(call cell_cdl,$(1)))
define damage_test
$(call add_test,$(1).damage_$(2),$(call damage_dir,$(1),$(2))/change.txt $(3) $(DAMAGE_JUDGE) \
	$(BUILD)/$(1)/layout/$(1).mag $(call cell_cdl,$(1)),\
	cat $(call damage_dir,$(1),$(2))/change.txt && tclsh tests/damage_caught.tcl $(4) $(3))
endef

# $(call damage_space,CELL,NAME,RULE)
define damage_space
$(call damage_copy,$(1),space_$(2),space $(3))
$(call damage_drc,$(1),space_$(2))
$(call damage_test,$(1),space_$(2),$(call damage_dir,$(1),space_$(2))/drc/drc.out,drc $(3))
endef

# $(call damage_rules,CELL): the other damages of CELL
define damage_rules
$(call damage_copy,$(1),space_at_rule,at_rule $(space_rules))
$(call damage_drc,$(1),space_at_rule)
$(call damage_test,$(1),space_at_rule,$(call damage_dir,$(1),space_at_rule)/drc/drc.out,clean)

$(foreach d,control contact cut $(if $(call swap_pair,$(1)),swap),
$(call damage_lvs,$(1),$(d)))
$(call damage_copy,$(1),control,control)
$(call damage_test,$(1),control,$(call damage_logs,$(1),control,equiv/equiv.out),same $(call damage_ports,$(1)))
$(call damage_copy,$(1),contact,contact)
$(call damage_test,$(1),contact,$(call damage_logs,$(1),contact),caught $(call damage_ports,$(1)))
$(call damage_copy,$(1),cut,cut)
$(call damage_test,$(1),cut,$(call damage_logs,$(1),cut,equiv/equiv.out),caught $(call damage_ports,$(1)))

$(if $(call swap_pair,$(1)),$(call damage_copy,$(1),swap,swap $(call swap_pair,$(1))))
$(if $(swap.$(1)),$(call damage_test,$(1),swap,$(call damage_logs,$(1),swap,equiv/equiv.out),caught $(call damage_ports,$(1))),\
	$(call add_test,$(1).damage_swap,$(BUILD)/damage/pairs.mk flow/damage_pairs.tcl $(DAMAGE_JUDGE) \
	$(if $(swap_same.$(1)),$(call damage_dir,$(1),swap)/change.txt $(call damage_dir,$(1),swap)/equiv/equiv.out),\
	tclsh flow/damage_pairs.tcl -check $(CELL_DIR) $(1)$(if $(swap_same.$(1)), && \
	cat $(call damage_dir,$(1),swap)/change.txt && \
	tclsh tests/damage_caught.tcl agree $(call damage_dir,$(1),swap)/equiv/equiv.out)))
endef
$(foreach c,$(CELLS),$(foreach s,$(DAMAGE_SPACE),\
	$(eval $(call damage_space,$(c),$(word 1,$(subst :, ,$(s))),$(word 2,$(subst :, ,$(s))))))\
	$(eval $(call damage_rules,$(c))))
