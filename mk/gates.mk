# Gate cases (tests/cases/<check>/<case>.case, see tests/gate_case.tcl):
# each check's limits, a case just inside (must pass) and just past (must
# fail) on each side. One test per case: gate.<check>.<case>. Its inputs
# are the files of its folder, the scripts it may run and the built files
# its "needs" line names.
GATE_CASES := $(sort $(wildcard tests/cases/*/*.case))
gate_name  = gate.$(notdir $(patsubst %/,%,$(dir $(1)))).$(basename $(notdir $(1)))
# each case's "needs" line, read once into $(BUILD)/gates.mk
$(BUILD)/gates.mk: $(GATE_CASES) tests/gate_case.tcl
	@mkdir -p $(@D)
	tclsh tests/gate_case.tcl -mk $@ $(GATE_CASES)
include $(BUILD)/gates.mk
GATE_SRC  := tests/gate_case.tcl doc/readme.tcl $(wildcard tests/*.tcl tests/*.py flow/*.tcl flow/*.py sim/*.tcl char/*.tcl tcl/vulpes/*.tcl)
# a check's own sources beyond GATE_SRC: gate_src.<check>
gate_check = $(notdir $(patsubst %/,%,$(dir $(1))))
gate_src.extrema := doc/kit_findings.tcl block/sta_facts.tcl $(wildcard tests/remeasure/*.tcl tests/cases/extrema/cells/*/*)
$(foreach c,$(GATE_CASES),$(eval $(call add_test,$(call gate_name,$(c)),$(c) $(wildcard $(dir $(c))*) $(GATE_SRC) $(gate_src.$(call gate_check,$(c))) $(gate_needs.$(c)),\
	tclsh tests/gate_case.tcl $(c) $(BUILD)/tests/$(call gate_name,$(c)).run $(BUILD))))
