# The hand-written CDL of each cell is checked before anything reads it:
# a fault stops the build with FILE:LINE and leaves earlier output alone.
$(BUILD)/%/cdl/checked.cdl: $$(call cell_cdl,$$*) flow/cdl.tcl
	tclsh flow/cdl.tcl check $* $< $@

# schematic netlist for ngspice (no parasitics)
$(BUILD)/%/schem/netlist.spice: $$(call cell_cdl,$$*) flow/cdl.tcl
	tclsh flow/cdl.tcl spice $* $< $@
