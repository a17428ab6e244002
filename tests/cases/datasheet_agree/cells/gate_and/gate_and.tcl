# A cell declaration for the datasheet_agree cases only (no layout): an
# AND gate compared with kit_and of kit.lib, whose page has the kit
# bench's columns.
vs::cell gate_and {
    title     "AND gate of the datasheet_agree cases"
    kind      combinational
    site      CoreSite
    supplies  {VDD primary_power VSS primary_ground}
    pins      {A {VDD "input"} B {VDD "input"} Y {VDD "output"}}
    function  {Y "(A&B)"}
    compare   {kit_and {A A B B Y Y}}
    footprint gate_and
    description {Y is A and B.}
}
