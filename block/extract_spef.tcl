# OpenRCX: the parasitics of a routed block at one RC corner, as SPEF.
#
#   env BLOCK_ODB=6_final.odb BLOCK_RULES=ihp-sg13g2.nom.magic.rules BLOCK_SPEF=out.spef \
#       openroad -no_init -exit block/extract_spef.tcl
#
# OpenRCX names the rules file it reads in the log, and the last line,
# "spef FILE", the SPEF written: block.signoff_values reads both. The
# SPEF's date is blanked (same sources, same bytes).
foreach v {BLOCK_ODB BLOCK_RULES BLOCK_SPEF} {
    if {![info exists ::env($v)]} { puts "ERROR: block/extract_spef.tcl: $v is not set"; exit 1 }
}
foreach f [list $::env(BLOCK_ODB) $::env(BLOCK_RULES)] {
    if {![file readable $f]} { puts "ERROR: block/extract_spef.tcl: cannot read $f"; exit 1 }
}
read_db $::env(BLOCK_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BLOCK_RULES)
set spef $::env(BLOCK_SPEF)
write_spef $spef.tmp
set fh [open $spef.tmp]; set text [read $fh]; close $fh
set fh [open $spef w]
puts -nonewline $fh [regsub -line {^\*DATE .*$} $text {*DATE ""}]
close $fh
file delete $spef.tmp
puts "spef $spef"
