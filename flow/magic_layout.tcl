# Magic batch: build a cell from its Tcl source and write .mag and GDS.
# Environment: VS_CELL cell name, VS_SRC cell source, VS_OUT run folder.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
set cell $env(VS_CELL)
set src  [file normalize $env(VS_SRC)]
cd $env(VS_OUT)
if {[catch {source $src} err]} {
    puts stderr "$src: $err"
    exit 1
}
if {[lindex [cellname list self] 0] ne $cell} {
    puts stderr "$src: did not leave cell $cell as the edit cell"
    exit 1
}
save $cell
gds write $cell.gds
quit -noprompt
