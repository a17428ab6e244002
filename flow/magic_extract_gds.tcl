# Magic batch: extract a cell from a GDS file alone (a damaged copy, which
# has no .mag): the same views as flow/magic_extract.tcl.
# Environment: VS_CELL, VS_GDS the GDS file, VS_CDL the cell's netlist
# (its port order), VS_OUT run folder.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require vulpes_decl
source [file join $root flow magic_extract_views.tcl]
set cell $env(VS_CELL)
proc fail {msg} { puts stderr $msg; exit 1 }

if {[catch {decl::pininfo $env(VS_CDL) $cell} pins]} { fail $pins }
if {![file readable $env(VS_GDS)]} { fail "$env(VS_GDS): cannot read" }
gds read [file normalize $env(VS_GDS)]
if {[lsearch -exact [cellname list allcells] $cell] < 0} { fail "$env(VS_GDS): no cell $cell" }
load $cell
select top cell
# the GDS keeps its labels' order, not the ports': number them as the CDL
# does, for the benches that connect by position (port reports a missing
# port without a Tcl error: read each number back)
set i 0
foreach p [dict get $pins ports] {
    port $p index [incr i]
    if {[catch {port $p index} got] || $got ne $i} { fail "$env(VS_GDS): $cell has no port $p of $env(VS_CDL)" }
}
extract_views $cell [file normalize $env(VS_OUT)]
quit -noprompt
