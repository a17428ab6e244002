# Magic's netlist with parasitics: the subcircuit has the CDL's ports in
# the CDL's order (benches instantiate it by position), as many
# transistors as the CDL, all kit models, and parasitic capacitors.
#   tclsh tests/pex_netlist.tcl CELL PEX.spice CELL.cdl
lassign $argv cell pex cdl
proc subckt {file cell} {
    set fh [open $file]; set text [read $fh]; close $fh
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        puts "FAIL: $file: no .subckt $cell"; exit 1
    }
    return [list $ports $text]
}
lassign [subckt $pex $cell] pports ptext
lassign [subckt $cdl $cell] cports ctext
set ndev [regexp -all -line {^X\S*\s.*\ssg13_(lv|hv)_(n|p)mos\s} $ptext]
set nother [regexp -all -line {^X} $ptext]
set ncap [regexp -all -line {^C\S*\s} $ptext]
set ncdl [regexp -all -line {^M\S*\s} $ctext]
puts "ports: $pports\ntransistors: $ndev extracted, $ncdl in the CDL; other instances: [expr {$nother-$ndev}]; capacitors: $ncap"
set ok [expr {[join $pports] eq [join $cports] && $ndev == $ncdl && $nother == $ndev && $ncap > 0}]
if {!$ok} { puts "FAIL: want ports $cports, $ncdl transistors, capacitors" }
exit [expr {!$ok}]
