# a netgen setup in the kit's form: MOS tolerances of 2 % on w, 3 % on l
permute default
property default
set cells1 [cells list -all -circuit1]
set cells2 [cells list -all -circuit2]
set devices {}
lappend devices sg13_lv_nmos
lappend devices sg13_lv_pmos
foreach dev $devices {
    if {[lsearch $cells1 $dev] >= 0} {
	property "-circuit1 $dev" tolerance {w 0.02} {l 0.03}
    }
    if {[lsearch $cells2 $dev] >= 0} {
	property "-circuit2 $dev" tolerance {w 0.02} {l 0.03}
    }
}
