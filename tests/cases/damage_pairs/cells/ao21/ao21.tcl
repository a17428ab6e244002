# a declaration only: the inputs flow/damage_pairs.tcl may exchange
vs::cell ao21 {
    title     "(A&B)|C"
    kind      combinational
    site      CoreSite
    supplies  {VDD primary_power VSS primary_ground}
    pins      {A {VDD "a"} B {VDD "b"} C {VDD "c"} Y {VDD "y"}}
    function  {Y "(A&B)|C"}
    compare   {sg13g2_inv_1 {}}
    footprint ao21
    description {a gate case of the swap damage's choice}
}
