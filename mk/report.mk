# Reports over several steps' tests, read after the steps' own files.
# damage.report: every damage of every cell, what changed and what caught
# it: the layout's (mk/damage.mk), the CDL's (mk/damage_cdl.mk), the
# LEF's (mk/lef_layout.mk) and the Liberty's (mk/remeasure.mk).
DAMAGES := $(space_names) space_at_rule contact swap cut control $(CDL_DAMAGES:%=cdl_%) lef_pin $(LIB_DAMAGES:%=liberty_%)
$(eval $(call add_test,damage.report,$(foreach c,$(CELLS),$(DAMAGES:%=$(BUILD)/tests/$(c).damage_%.result)) tests/damage_report.tcl,\
	tclsh tests/damage_report.tcl $(BUILD) "$(DAMAGES)" $(CELLS)))
