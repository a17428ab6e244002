# a declaration only: the inputs flow/damage_pairs.tcl may exchange
vs::cell inv_a {
    title     "!A"
    kind      combinational
    site      CoreSite
    supplies  {VDD primary_power VSS primary_ground}
    pins      {A {VDD "a"} Y {VDD "y"}}
    function  {Y "!A"}
    compare   {sg13g2_inv_1 {}}
    footprint inv_a
    description {a gate case of the swap damage's choice}
}
