# A cell declaration for the targets cases only (no layout): an inverter
# compared with kit_inv of kit.lib.
vs::cell gate_inv {
    title     "Inverter of the targets cases"
    kind      combinational
    site      CoreSite
    supplies  {VDD primary_power VSS primary_ground}
    pins      {A {VDD "input"} Y {VDD "output"}}
    function  {Y "!A"}
    compare   {kit_inv {A A Y Y}}
    footprint gate_inv
    description {Y is the inverse of A.}
}
