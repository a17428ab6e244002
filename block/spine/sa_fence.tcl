# POST_PDN_TCL: fence dtsaff_1 out of the columns under the grid's
# TopMetal1 stripes. dtsaff_1 wires inside on Metal2 and Metal3 (LEF OBS);
# pdngen drops its stacked Metal1-TopMetal1 vias on the rails under each
# stripe without looking at cell obstructions, and the kit DRC then finds
# M3.b between a via pad and the cell's Metal3.
set block [ord::get_db_block]
set core  [$block getCoreArea]
set tech  [ord::get_db_tech]
set stripe_layer [$tech findLayer TopMetal1]
# clearance of a via stack to cell wiring beyond the stripe edges (dbu)
set margin [expr {round(1.0 * [$block getDbUnitsPerMicron])}]

set cols {}
foreach net {VDD VSS} {
    foreach sw [[$block findNet $net] getSWires] {
        foreach b [$sw getWires] {
            if {[$b isVia] || [$b getTechLayer] ne $stripe_layer} continue
            if {[$b getDY] <= [$b getDX]} continue
            if {[$b xMax] <= [$core xMin] || [$b xMin] >= [$core xMax]} continue
            lappend cols [list [expr {[$b xMin] - $margin}] [expr {[$b xMax] + $margin}]]
        }
    }
}

set sa [[ord::get_db] findMaster dtsaff_1]
set region [odb::dbRegion_create $block dtsaff_1_fence]
set x [$core xMin]
foreach col [lsort -integer -index 0 $cols] {
    lassign $col x0 x1
    if {$x0 - $x >= [$sa getWidth]} {
        odb::dbBox_create $region $x [$core yMin] $x0 [$core yMax]
    }
    set x [expr {max($x, $x1)}]
}
if {[$core xMax] - $x >= [$sa getWidth]} {
    odb::dbBox_create $region $x [$core yMin] [$core xMax] [$core yMax]
}
# placement honours a region through its group
set group [odb::dbGroup_create $region dtsaff_1_fence]
set n 0
foreach inst [$block getInsts] {
    if {[$inst getMaster] eq $sa} { $group addInst $inst; incr n }
}
puts "dtsaff_1 fence: $n instances, [llength [$region getBoundaries]] boxes clear of [llength $cols] stripe columns"
