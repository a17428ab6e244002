# OpenROAD: the LVS netlist of a routed block. write_cdl with the fill
# cells (their transistors are in the layout too), followed by the master
# subcircuits (kit cells and ours), which write_cdl only reads for pin order.
#
#   env BLOCK_ODB=6_final.odb BLOCK_CDL=OUT.cdl BLOCK_MASTERS="a.cdl b.cdl" \
#       openroad -no_init -exit block/lvs_cdl.tcl
read_db $::env(BLOCK_ODB)
set masters $::env(BLOCK_MASTERS)
set top $::env(BLOCK_CDL).top
write_cdl -include_fillers -masters $masters $top
set out [open $::env(BLOCK_CDL) w]
foreach f [linsert $masters 0 $top] {
    set fh [open $f]
    puts $out [read $fh]
    close $fh
}
close $out
file delete $top
