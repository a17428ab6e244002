# Characterisation, Liberty and Verilog of every cell, and the checks of
# the extracted netlist against the models. Run folders:
# $(BUILD)/<cell>/char_<corner>/ and, for the kit cells our benches also
# run on, $(BUILD)/kit/<kit cell>/char_<corner>/; each ngspice run reads
# the .spiceinit the bench writes there (one thread, the kit's models).

BENCH_SRC := sim/bench.tcl mk/corners.mk tcl/vulpes/decl.tcl char/common.tcl char/liberty_read.tcl
CHAR_SRC  := $(BENCH_SRC) char/char.tcl char/comb.tcl char/ff.tcl $(wildcard char/ff_*.tcl)
SIM_SRC   := $(BENCH_SRC) sim/equiv.tcl sim/decide.tcl
LIB_SRC   := char/cell_lib.tcl char/common.tcl flow/lef_read.tcl
cell_netlist = $(BUILD)/$(1)/pex/$(1).pex.spice
char_dir     = $(BUILD)/$(1)/char_$(2)
kit_dir      = $(BUILD)/kit/$(1)/char_$(2)
# written in the build folder, then copied to lib/ (committed)
char_build_lib = $(BUILD)/lib/$(LIBNAME)_$(corner_lib.$(1)).lib
# datasheet figures: ours, the kit cell's from the kit's Liberty, and the
# kit cell's from our benches (cells compared with a cell without state)
cell_figures = $(call char_dir,$(1),$(2))/figures.tsv
ref_figures  = $(BUILD)/$(1)/kitref_$(2).tsv
kit_figures  = $(if $(filter $(compare.$(1)),$(KIT_BENCH)),$(call kit_dir,$(compare.$(1)),$(2))/figures.tsv)

# $(call char_rules,CELL,CORNER)
define char_rules
$(call char_dir,$(1),$(2))/measured.tcl: $(call cell_netlist,$(1)) $(call cell_tcl,$(1)) $(call cell_cdl,$(1)) $(CHAR_SRC)
	tclsh char/char.tcl $$< $(CELL_DIR) $(1) $(2) $$(@D)
$(call char_dir,$(1),$(2))/$(1).libcell $(call cell_figures,$(1),$(2)) &: $(call char_dir,$(1),$(2))/measured.tcl $(BUILD)/$(LIB_LEF) $(LIB_SRC)
	tclsh char/cell_lib.tcl $$(@D) $(BUILD)/$(LIB_LEF)
$(call ref_figures,$(1),$(2)): $(call kit_lib,$(2)) $(call cell_tcl,$(1)) char/kitref.tcl $(BENCH_SRC)
	@mkdir -p $$(@D)
	tclsh char/kitref.tcl $(CELL_DIR) $(1) $(2) $(call kit_lib,$(2)) $(KIT_LEF) $$@
endef
# $(call kit_rules,KITCELL,CORNER)
define kit_rules
$(call kit_dir,$(1),$(2))/measured.tcl: $(CHAR_SRC)
	tclsh char/char.tcl -kit $(1) $(2) $$(@D)
$(call kit_dir,$(1),$(2))/figures.tsv: $(call kit_dir,$(1),$(2))/measured.tcl $(LIB_SRC)
	tclsh char/cell_lib.tcl $$(@D) $(KIT_LEF)
endef
# $(call lib_rules,CORNER)
define lib_rules
$(call char_build_lib,$(1)): $(foreach c,$(CELLS),$(call char_dir,$(c),$(1))/$(c).libcell) char/library.tcl
	@mkdir -p $$(@D)
	tclsh char/library.tcl $(1) $$@ $$(filter %.libcell,$$^)
$(call lib_file,$(1)): $(call char_build_lib,$(1))
	cp $$< $$@
endef
$(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(eval $(call char_rules,$(c),$(k))))\
	$(foreach c,$(KIT_BENCH),$(eval $(call kit_rules,$(c),$(k))))$(eval $(call lib_rules,$(k))))

CHAR_FIGURES := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(call cell_figures,$(c),$(k)) \
	$(call ref_figures,$(c),$(k)) $(call kit_figures,$(c),$(k))))
VIEWS += $(foreach k,$(CORNERS),$(call lib_file,$(k))) $(CHAR_FIGURES)

# --- Verilog: written from the typical Liberty, delays at the datasheet's point
$(BUILD)/$(LIB_V): $(call char_build_lib,typ) flow/verilog.tcl char/liberty_read.tcl
	@mkdir -p $(@D)
	tclsh flow/verilog.tcl $@ $< $(point_slew) $(point_load)
$(LIB_V): $(BUILD)/$(LIB_V)
	cp $< $@
VIEWS += $(LIB_V)

# --- Liberty: content, OpenSTA, limits, and the committed figures again
BUILD_LIBS := $(foreach k,$(CORNERS),$(call char_build_lib,$(k)))
$(eval $(call add_test,liberty.content,$(BUILD_LIBS) tests/liberty_content.tcl char/liberty_read.tcl tcl/vulpes/decl.tcl,\
	tclsh tests/liberty_content.tcl $(CELL_DIR) $(BUILD_LIBS)))
$(eval $(call add_test,liberty.committed,$(BUILD_LIBS) tests/liberty_close.tcl char/liberty_read.tcl,\
	tclsh tests/liberty_close.tcl $(foreach k,$(CORNERS),$(call char_build_lib,$(k))=$(call lib_file,$(k)))))
$(eval $(call add_test,liberty.sta_read,$(BUILD_LIBS) tests/liberty_sta_read.tcl,\
	tclsh tests/liberty_sta_read.tcl $(BUILD)/tests/liberty.sta_read.run $(CELL_DIR) $(BUILD_LIBS)))
$(foreach k,$(CORNERS),$(eval $(call add_test,liberty.limits_$(k),$(call char_build_lib,$(k)) tests/liberty_limits.tcl,\
	tclsh tests/liberty_limits.tcl $(BUILD)/tests/liberty.limits_$(k).run $(call char_build_lib,$(k)) $(call kit_lib,$(k)))))

# --- Verilog: the Liberty's function and timing, the committed file again
$(eval $(call add_test,verilog.liberty,$(BUILD)/$(LIB_V) $(call char_build_lib,typ) tests/verilog_liberty.tcl $(BENCH_SRC),\
	tclsh tests/verilog_liberty.tcl $(BUILD)/tests/verilog.liberty.run $(BUILD)/$(LIB_V) $(call char_build_lib,typ) $(point_slew) $(point_load)))
$(eval $(call add_test,verilog.committed,$(BUILD)/$(LIB_V) tests/same_as_committed.tcl,\
	tclsh tests/same_as_committed.tcl $(BUILD)/$(LIB_V)=$(LIB_V)))
$(eval $(call add_test,verilog.iverilog,$(BUILD)/$(LIB_V) tests/verilog_iverilog.tcl,\
	tclsh tests/verilog_iverilog.tcl $(BUILD)/tests/verilog.iverilog.run $(BUILD)/$(LIB_V) \
	$(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v))

# --- per cell: the extracted netlist against the Verilog model; a sense
# amplifier's analog decisions and OpenSTA's arc against them; a
# flip-flop's constraints between the table's indexes
$(foreach c,$(CELLS),$(foreach k,$(SIM_CORNERS),$(eval $(call add_test,$(c).equiv_$(k),\
	$(call cell_netlist,$(c)) $(BUILD)/$(LIB_V) $(SIM_SRC),\
	tclsh sim/equiv.tcl $(call cell_netlist,$(c)) $(CELL_DIR) $(c) $(k) $(BUILD)/$(c)/equiv_$(k) $(BUILD)/$(LIB_V)))))
$(foreach c,$(SENSE),$(foreach k,$(SIM_CORNERS),$(eval $(call add_test,$(c).decide_$(k),$(call cell_netlist,$(c)) $(SIM_SRC),\
	tclsh sim/decide.tcl $(call cell_netlist,$(c)) $(CELL_DIR) $(c) $(k) $(BUILD)/$(c)/decide_$(k)))))
$(foreach c,$(SENSE),$(eval $(call add_test,$(c).sta_arc,$(BUILD_LIBS) $(SIM_CORNERS:%=$(BUILD)/tests/$(c).decide_%.result) tests/sta_arc.tcl,\
	tclsh tests/sta_arc.tcl $(BUILD)/tests/$(c).sta_arc.run $(CELL_DIR) $(c) \
	$(foreach k,$(SIM_CORNERS),$(k)=$(call char_build_lib,$(k))=$(BUILD)/$(c)/decide_$(k)/clkq.tsv))))
# the constraint tables between their points: against the constraints
# char/ff.tcl measured at the cells' centres (its guard band's)
$(foreach c,$(FLIPFLOPS),$(foreach k,$(CORNERS),$(eval $(call add_test,$(c).constraint_interp_$(k),\
	$(call char_dir,$(c),$(k))/measured.tcl $(call char_build_lib,$(k)) tests/constraint_interp.tcl char/common.tcl,\
	tclsh tests/constraint_interp.tcl $(call char_build_lib,$(k)) $(c) $(call char_dir,$(c),$(k))/centres.tsv \
	$(BUILD)/$(c)/interp_$(k)))))

# --- each cell against its kit cell; the unmet figures listed as they are
$(eval $(call add_test,targets,$(BUILD_LIBS) tests/targets.tcl unmet.tsv,\
	tclsh tests/targets.tcl $(CELL_DIR) unmet.tsv \
	$(foreach k,$(SIM_CORNERS),$(k)=$(call char_build_lib,$(k))=$(call kit_lib,$(k)))))
