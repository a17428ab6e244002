# Magic batch: extract a built cell (flow/magic_extract_views.tcl).
# Environment: VS_CELL, VS_MAG (folder of the .mag), VS_OUT run folder.
source [file join [file dirname [file normalize [info script]]] magic_extract_views.tcl]
set cell $env(VS_CELL)
addpath $env(VS_MAG)
load $cell
extract_views $cell [file normalize $env(VS_OUT)]
quit -noprompt
