# Magic: extract the loaded cell CELL into DIR (sourced by a Magic batch
# script after it loaded the cell). Writes, in DIR,
#   <cell>.lvs.spice  devices only, for netgen
#   <cell>.pex.spice  devices and parasitic capacitance, for ngspice
# flow/magic_extract.tcl (a built cell) and flow/magic_extract_gds.tcl (a
# GDS alone: a damaged copy, a kit cell) use it.
proc extract_views {cell dir} {
    cd $dir
    select top cell
    extract path $dir
    # the (lvs) variant writes plain MOSFETs, which netgen compares with the CDL
    extract style ngspice(lvs)
    extract all
    ext2spice lvs
    ext2spice -p $dir -o $cell.lvs.spice
    # the default variant writes the kit's model subcircuits, for ngspice
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p $dir -o $cell.pex.spice

    # ext2spice lists the capacitors in an order that changes from run to
    # run, each with its two nodes in either order, and ngspice's last
    # digits follow the order: write each with its nodes in order, sort
    # them by their nodes (and value) and number them again, so that the
    # same layout gives the same netlist.
    set fh [open $cell.pex.spice]; set lines [split [read $fh] \n]; close $fh
    set caps {}
    foreach c [lsearch -all -inline -regexp $lines {^C\d+ }] {
        lassign $c - a b value
        lappend caps [concat [lsort [list $a $b]] [list $value]]
    }
    set caps [lsort -index 0 [lsort -index 1 [lsort -index 2 $caps]]]
    set first [lsearch -regexp $lines {^C\d+ }]
    if {$first >= 0} {
        set i -1
        set sorted [lmap c $caps { join [linsert $c 0 C[incr i]] }]
        set lines [lsearch -all -inline -not -regexp $lines {^C\d+ }]
        set lines [linsert $lines $first {*}$sorted]
    }
    set fh [open $cell.pex.spice w]; puts -nonewline $fh [join $lines \n]; close $fh
}
