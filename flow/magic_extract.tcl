# Magic batch: extract a built cell. Writes, in the run folder,
#   <cell>.lvs.spice  devices only, for netgen
#   <cell>.pex.spice  devices and parasitic capacitance, for ngspice
# Environment: VS_CELL, VS_MAG (folder of the .mag), VS_OUT run folder.
set cell $env(VS_CELL)
addpath $env(VS_MAG)
cd $env(VS_OUT)
load $cell
select top cell
extract path $env(VS_OUT)
# the (lvs) variant writes plain MOSFETs, which netgen compares with the CDL
extract style ngspice(lvs)
extract all
ext2spice lvs
ext2spice -p $env(VS_OUT) -o $cell.lvs.spice
# the default variant writes the kit's model subcircuits, for ngspice
extract style ngspice()
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $env(VS_OUT) -o $cell.pex.spice

# ext2spice lists the capacitors in an order that changes from run to run,
# and ngspice's last digits follow the order: sort them by their nodes and
# number them again, so that the same layout gives the same netlist.
set fh [open $cell.pex.spice]; set lines [split [read $fh] \n]; close $fh
set caps [lsort -index 1 [lsort -index 2 [lsearch -all -inline -regexp $lines {^C\d+ }]]]
set first [lsearch -regexp $lines {^C\d+ }]
if {$first >= 0} {
    set i -1
    set sorted [lmap c $caps { lreplace $c 0 0 C[incr i] }]
    set lines [lsearch -all -inline -not -regexp $lines {^C\d+ }]
    set lines [linsert $lines $first {*}$sorted]
}
set fh [open $cell.pex.spice w]; puts -nonewline $fh [join $lines \n]; close $fh
quit -noprompt
