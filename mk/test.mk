# A test is a command that exits 0 when the check it makes is met.
# $(call add_test,NAME,PREREQUISITES,COMMAND) registers it; `make test`
# runs every registered test and tests/summary.tcl counts the results.
# With a fourth argument SUITE it joins TESTS_SUITE instead, which a
# target of its own runs (`make findings`: the kit's cells).
# A test whose prerequisites fail to build leaves no result: it counts as
# failed. Commands must not contain commas (they are macro arguments).
define add_test
TESTS$(if $(4),_$(4)) += $(1)
$(BUILD)/tests/$(1).result: $(2)
	@mkdir -p $$(@D)
	@if ( $(3) ) > $(BUILD)/tests/$(1).out 2>&1; then echo PASS > $$@; else echo FAIL > $$@; fi; echo "test $(1): $$$$(cat $$@)"
endef
