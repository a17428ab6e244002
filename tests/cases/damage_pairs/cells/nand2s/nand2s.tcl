# a declaration only: the inputs flow/damage_pairs.tcl may exchange
vs::cell nand2s {
    title     "!(A&B)"
    kind      combinational
    site      CoreSite
    supplies  {VDD primary_power VSS primary_ground}
    pins      {A {VDD "a"} B {VDD "b"} Y {VDD "y"}}
    function  {Y "!(A&B)"}
    compare   {sg13g2_inv_1 {}}
    footprint nand2s
    description {a gate case of the swap damage's choice}
}
