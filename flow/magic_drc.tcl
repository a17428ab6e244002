# Magic batch: full DRC of a built cell. report.txt holds the cell's
# bounding box, the error count, then every error with its box.
# Environment: VS_CELL, VS_MAG (folder of the .mag), VS_OUT run folder.
set cell $env(VS_CELL)
addpath $env(VS_MAG)
load $cell
select top cell
set bbox [box values]
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set fh [open [file join $env(VS_OUT) report.txt] w]
puts $fh "bbox $bbox"
puts $fh "count $n"
foreach {why boxes} [drc listall why] {
    foreach b $boxes { puts $fh "$why: $b" }
}
close $fh
quit -noprompt
