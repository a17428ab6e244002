# Simulation benches, characterisation and Liberty of dtsaff_1 (issue 2,
# items 3f, 4a, 4b). Run folders: $(BUILD)/dtsaff_1/sim_<corner>/,
# $(BUILD)/dtsaff_1/char_<corner>/; each ngspice run reads the .spiceinit
# the bench writes there (one thread, the kit's models).

# the netlist every bench simulates (one line to switch to the schematic:
# $(BUILD)/dtsaff_1/schem/netlist.spice)
CHAR_NETLIST := $(BUILD)/dtsaff_1/pex/dtsaff_1.pex.spice
FAULT_NETLIST := $(BUILD)/faults/dtsaff_1_inswap/dtsaff_1/pex/dtsaff_1.pex.spice
BENCH_SRC := sim/bench.tcl mk/corners.mk
CHAR_SRC := $(BENCH_SRC) char/char.tcl char/common.tcl char/tune.tcl char/arcs.tcl \
	char/constraints.tcl char/static.tcl
LIB_SRC := char/cell_lib.tcl char/common.tcl flow/lef_read.tcl
# written in the build folder, then copied to lib/ (committed)
char_build_lib = $(BUILD)/lib/$(LIBNAME)_$(corner_lib.$(1)).lib
# the kit cell the datasheets compare with; char/kitref.tcl reads its
# figures from the kit's Liberty
datasheet_ref := sg13g2_dfrbp_1
cell_figures = $(BUILD)/$(1)/char_$(2)/figures.tsv
ref_figures  = $(BUILD)/$(datasheet_ref)/char_$(1)/figures.tsv

# $(call char_corner,CORNER): measurements, cell group and figures, the
# library of the corner, the kit reference figures
define char_corner
$(BUILD)/dtsaff_1/char_$(1)/measured.tcl: $(CHAR_NETLIST) $(CHAR_SRC)
	tclsh char/char.tcl $(CHAR_NETLIST) $(1) $$(@D)
$(BUILD)/dtsaff_1/char_$(1)/dtsaff_1.libcell $(call cell_figures,dtsaff_1,$(1)) &: \
		$(BUILD)/dtsaff_1/char_$(1)/measured.tcl $(LIB_LEF) $(LIB_SRC)
	tclsh char/cell_lib.tcl $$(@D) $(LIB_LEF)
$(call char_build_lib,$(1)): $(BUILD)/dtsaff_1/char_$(1)/dtsaff_1.libcell char/library.tcl
	@mkdir -p $$(@D)
	tclsh char/library.tcl $(1) $$@ $$<
$(call lib_file,$(1)): $(call char_build_lib,$(1))
	cp $$< $$@
$(call ref_figures,$(1)): $(call kit_lib,$(1)) char/kitref.tcl char/liberty_read.tcl char/common.tcl $(BENCH_SRC)
	@mkdir -p $$(@D)
	tclsh char/kitref.tcl $(1) $(call kit_lib,$(1)) $$@
endef
$(foreach k,$(CORNERS) $(EXTRA_CORNERS),$(eval $(call char_corner,$(k))))

char_views = $(call lib_file,$(1)) $(call cell_figures,dtsaff_1,$(1)) $(call ref_figures,$(1))
VIEWS += $(foreach k,$(CORNERS),$(call char_views,$(k)))
CORNER_VIEWS += $(foreach k,$(EXTRA_CORNERS),$(call char_views,$(k)))

# --- 3f decision bench, extracted netlist, CI corners
$(foreach k,$(CORNERS),$(eval $(call add_test,dtsaff_1.sim_$(k),$(CHAR_NETLIST) sim/decide.tcl $(BENCH_SRC),\
	tclsh sim/decide.tcl $(CHAR_NETLIST) $(k) $(BUILD)/dtsaff_1/sim_$(k))))

# planted fault (INP/INN swapped in the layout): passes only when the bench
# ran and every decision came out wrong
$(eval $(call add_test,dtsaff_1_inswap.sim_wrong,$(FAULT_NETLIST) sim/decide.tcl $(BENCH_SRC),\
	tclsh sim/decide.tcl $(FAULT_NETLIST) typ $(BUILD)/dtsaff_1/sim_inswap -expect wrong))

# --- 4a Liberty: content, and the same bytes from a fresh run
CI_LIBS := $(foreach k,$(CORNERS),$(call lib_file,$(k)))
$(eval $(call add_test,liberty.content,$(CI_LIBS) tests/liberty_content.tcl char/liberty_read.tcl,\
	tclsh tests/liberty_content.tcl $(CI_LIBS)))
# this run's Liberty, byte for byte the committed one
$(eval $(call add_test,liberty.reproducible,$(foreach k,$(CORNERS),$(call char_build_lib,$(k))) tests/same_as_committed.tcl,\
	tclsh tests/same_as_committed.tcl $(foreach k,$(CORNERS),$(call char_build_lib,$(k))=$(call lib_file,$(k)))))

# --- 4b OpenSTA: reads both corners without a warning; the CLK->Q arc
# and a setup check of dtsaff_1 between kit cells, and the arc at the
# direct bench's table point within 3 % of the bench (needs the sim tests)
$(eval $(call add_test,liberty.sta_read,$(CI_LIBS) tests/liberty_sta_read.tcl,\
	tclsh tests/liberty_sta_read.tcl $(BUILD)/tests/liberty.sta_read.run $(CI_LIBS)))
$(eval $(call add_test,dtsaff_1.sta_arc,$(CI_LIBS) $(CORNERS:%=$(BUILD)/tests/dtsaff_1.sim_%.result) \
	tests/sta_arc.tcl tests/fixtures/char/sta_arc.v,\
	tclsh tests/sta_arc.tcl $(BUILD)/tests/dtsaff_1.sta_arc.run tests/fixtures/char/sta_arc.v \
	$(foreach k,$(CORNERS),$(k)=$(call lib_file,$(k))=$(call kit_lib,$(k))=$(BUILD)/dtsaff_1/sim_$(k)/clkq.tsv)))
