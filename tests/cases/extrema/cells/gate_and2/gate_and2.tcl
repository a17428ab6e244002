# A cell declaration for the extrema cases only (no layout): a two-input
# AND, whose measurements tests/extrema.tcl makes up for char/cell_lib.tcl.
vs::cell gate_and2 {
    title     "AND of the extrema cases"
    kind      combinational
    site      CoreSite
    supplies  {VDD primary_power VSS primary_ground}
    pins      {A {VDD "input"} B {VDD "input"} Y {VDD "output"}}
    function  {Y "A&B"}
    compare   {kit_and2 {A A B B Y Y}}
    footprint gate_and2
    description {Y is A and B.}
}
