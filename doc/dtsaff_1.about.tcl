# What the datasheet of dtsaff_1 says in words; every number comes from
# measurement (see doc/datasheet.tcl).
title "Double-tail sense-amplifier flip-flop"
function {
A clocked differential input: at the rising edge of CLK the double-tail
latch-type sense amplifier decides the sign of INP - INN, and an SR latch
holds the decision on Q (QN its complement) until the next rising edge.
While CLK is low the sense amplifier resets (its outputs are clamped low)
and the latch keeps Q. The inputs may be analog levels: the cell's checks
require the right decision for +1 mV and -1 mV at a 0.9 V common mode.
With INP equal to INN the decision is undefined (the Verilog model gives X).
}
truth {
    {"INP - INN" CLK "Q next" "QN next"}
    {"> 0" rise 1 0}
    {"< 0" rise 0 1}
    {"= 0" rise X X}
    {any "0, 1, fall" Q QN}
}
pins {
    INP "positive input of the sense amplifier"
    INN "negative input of the sense amplifier"
    CLK "clock: samples at the rising edge, resets the sense amplifier while low"
    Q   "sign(INP - INN) taken at the last rising edge of CLK"
    QN  "complement of Q"
    VDD "1.2 V supply (Metal1 rail, top)"
    VSS "ground (Metal1 rail, bottom)"
}
