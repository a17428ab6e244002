# The inputs the issues name, kept as they are in $(SHARED)/cases/c-N/
# (../shared beside the clone, as CI has it; .ci/run stops when it is
# missing), each run as its README asks, every time:
#   c-2  a changed Liberty file or cell source, which must make the
#        Liberty disagree with what the cell was measured to do
#        (tests/liberty_reject.tcl; its own control: the Liberty written
#        from each cell's landed source, <cell>.liberty_from_source, must
#        not be rejected)
SHARED ?= ../shared
REJECT_SRC := tests/liberty_reject.tcl $(AGREE_SRC) char/cell_lib.tcl char/library.tcl char/common.tcl
reject_needs = $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(call remeasured,$(c),$(k))) \
	$(call char_dir,$(c),typ)/measured.tcl) $(BUILD)/$(LIB_LEF) $(REJECT_SRC)
reject = tclsh tests/liberty_reject.tcl $(1) $(CELL_DIR) $(BUILD) $(BUILD)/$(LIB_LEF) $(BUILD)/cases/$(2)

$(foreach f,$(wildcard $(SHARED)/cases/c-2/*.lib $(SHARED)/cases/c-2/*.tcl),$(eval $(call add_test,case.c-2.$(notdir $(f)),\
	$(f) $(reject_needs),$(call reject,$(f),c-2/$(notdir $(f))))))
$(foreach c,$(CELLS),$(eval $(call add_test,$(c).liberty_from_source,$(call cell_tcl,$(c)) $(reject_needs),\
	$(call reject,$(call cell_tcl,$(c)),source/$(c)); test $$$$? -eq 1)))
