# The kit's own cells as findings: the checks our cells get, run on the
# kit cells ours compare with (each declaration's `compare`) and on the
# kit's reference inverter. `make findings` writes doc/kit-findings.md.
#   layout   the cell copied out of the kit's GDS (flow/kit_cell.py)
#   extract  Magic on that GDS, as our cells (flow/magic_extract_gds.tcl)
#   DRC      the kit's deck on the cell and on its abutment array
#   LVS      the kit's deck on the GDS, netgen on Magic's extraction,
#            both against the kit's CDL
#   char     our benches (char/char.tcl -kit) on Magic's extraction with
#            parasitics, at the sign-off corners, and the kit's Liberty
#            against them point by point (char/kit_compare.tcl)
# A check that fails on a kit cell is a finding, reported, not a failure:
# each check's record (flow/kit_record.tcl) holds what it found, and its
# test passes when the check ran (tests/kit_ran.tcl).
# Run folders: $(BUILD)/kit/<kit cell>/<step>/.

KIT_REF_INV := sg13g2_inv_1
KIT_CELLS   := $(sort $(foreach c,$(CELLS),$(compare.$(c))) $(KIT_REF_INV))
KIT_CDL     := $(STDCELL)/cdl/sg13g2_stdcell.cdl
KIT_CHECKS  := drc abut lvs_klayout lvs_netgen
FINDINGS    := doc/kit-findings.md
kitf        = $(BUILD)/kit/$(1)
kitf_record = $(call kitf,$(1))/findings/$(2).tcl
kitf_char   = $(call kitf,$(1))/char_layout_$(2)
kitf_cmp    = $(call kitf,$(1))/compare_$(2).tsv

# $(call kitf_rules,KITCELL)
define kitf_rules
$(call kitf,$(1))/$(1).gds: $(KIT_GDS) flow/kit_cell.py
	@mkdir -p $$(@D)
	$(PYTHON_EXE) flow/kit_cell.py $(KIT_GDS) $(1) $$@

$(call kitf_record,$(1),drc): $(call kitf,$(1))/$(1).gds flow/kit_record.tcl tests/kit_drc.tcl
	tclsh flow/kit_record.tcl $$@ drc $(call kitf,$(1))/drc $$< $(1) $(RUN_DRC)

$(call kitf,$(1))/abut/abut.gds: $(call kitf,$(1))/$(1).gds flow/abut.py
	@mkdir -p $$(@D)
	$(PYTHON_EXE) flow/abut.py $(1) $$< $(KIT_GDS) $$@
$(call kitf_record,$(1),abut): $(call kitf,$(1))/abut/abut.gds flow/kit_record.tcl tests/kit_drc.tcl
	tclsh flow/kit_record.tcl $$@ drc $(call kitf,$(1))/abut/drc $$< $(1)_abut $(RUN_DRC)

$(call kitf,$(1))/lvs_klayout/run_lvs.log: $(call kitf,$(1))/$(1).gds $(KIT_CDL)
	$$(call lvs_klayout,$$<,$(KIT_CDL),$(1))
$(call kitf_record,$(1),lvs_klayout): $(call kitf,$(1))/lvs_klayout/run_lvs.log flow/kit_record.tcl tests/lvs_result.tcl
	tclsh flow/kit_record.tcl $$@ lvs klayout $$<

# Magic's extraction of the GDS, its ports in the CDL's order, as ours
$(call kitf,$(1))/pex/$(1).lvs.spice $(call kitf,$(1))/pex/$(1).pex.spice &: $(call kitf,$(1))/$(1).gds $(KIT_CDL) \
		flow/magic_extract_gds.tcl flow/magic_extract_views.tcl tcl/vulpes/decl.tcl
	rm -rf $$(@D) && mkdir -p $$(@D)
	VS_CELL=$(1) VS_GDS=$$(abspath $$<) VS_CDL=$(KIT_CDL) VS_OUT=$$(abspath $$(@D)) \
		$(MAGIC) flow/magic_extract_gds.tcl > $$(@D)/magic.log 2>&1 || { cat $$(@D)/magic.log; exit 1; }
	@test -s $$(@D)/$(1).lvs.spice && test -s $$(@D)/$(1).pex.spice
$(call kitf,$(1))/lvs_netgen/report.txt: $(call kitf,$(1))/pex/$(1).lvs.spice $(KIT_CDL)
	$$(call lvs_netgen,$$<,$(KIT_CDL),$(1))
$(call kitf_record,$(1),lvs_netgen): $(call kitf,$(1))/lvs_netgen/report.txt flow/kit_record.tcl tests/lvs_result.tcl
	tclsh flow/kit_record.tcl $$@ lvs netgen $$<
endef
# $(call kitf_char_rules,KITCELL,CORNER)
define kitf_char_rules
$(call kitf_char,$(1),$(2))/measured.tcl: $(call kitf,$(1))/pex/$(1).pex.spice $(CHAR_SRC)
	tclsh char/char.tcl -kit $(1) $(2) $$(@D) $$<
$(call kitf_cmp,$(1),$(2)): $(call kitf_char,$(1),$(2))/measured.tcl $(call kit_lib,$(2)) char/kit_compare.tcl char/ff_bench.tcl $(BENCH_SRC)
	tclsh char/kit_compare.tcl $$< $(call kit_lib,$(2)) $$@
$(call add_test,kit.$(1).char_$(2),$(call kitf_cmp,$(1),$(2)) tests/kit_ran.tcl,\
	tclsh tests/kit_ran.tcl compare $(call kitf_cmp,$(1),$(2)),findings)
endef
$(foreach c,$(KIT_CELLS),$(eval $(call kitf_rules,$(c)))\
	$(foreach k,$(SIM_CORNERS),$(eval $(call kitf_char_rules,$(c),$(k))))\
	$(foreach t,$(KIT_CHECKS),$(eval $(call add_test,kit.$(c).$(t),$(call kitf_record,$(c),$(t)) tests/kit_ran.tcl,\
	tclsh tests/kit_ran.tcl record $(call kitf_record,$(c),$(t))))))

# the findings page, from every record and comparison
FINDINGS_INPUTS := doc/kit_findings.tcl tcl/vulpes/decl.tcl $(foreach c,$(CELLS),$(call cell_tcl,$(c)) $(call cell_cdl,$(c))) \
	$(foreach c,$(KIT_CELLS),$(foreach k,$(KIT_CHECKS),$(call kitf_record,$(c),$(k))) \
	$(foreach k,$(SIM_CORNERS),$(call kitf_cmp,$(c),$(k))))
findings_cmd = tclsh doc/kit_findings.tcl $(1) $(CELL_DIR) "$(SIM_CORNERS)" $(BUILD)/kit $(KIT_CELLS)

$(FINDINGS): $(FINDINGS_INPUTS)
	$(call findings_cmd,$@)

# the page this run writes must be the committed one, byte for byte
$(eval $(call add_test,kit.findings,$(FINDINGS_INPUTS) tests/same_as_committed.tcl,\
	$(call findings_cmd,$(BUILD)/tests/kit.findings.run/kit-findings.md) && \
	tclsh tests/same_as_committed.tcl $(BUILD)/tests/kit.findings.run/kit-findings.md=$(FINDINGS),findings))

# `make findings`: the page and its tests. The characterisation of the
# kit's flip-flop alone costs about 45 CPU-minutes, more than CI's budget
# allows beside our own cells: `make test` runs the kit cells' physical
# checks (DRC, abutment, both LVS), this the rest.
.PHONY: findings
findings:
	-@$(MAKE) --no-print-directory -k -j$(NPROC) $(FINDINGS) $(TESTS_findings:%=$(BUILD)/tests/%.result)
	@tclsh tests/summary.tcl $(BUILD)/tests $(TESTS_findings)
