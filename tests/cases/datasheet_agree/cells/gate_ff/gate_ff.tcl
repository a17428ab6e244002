# A cell declaration for the datasheet_agree cases only (no layout): a
# flip-flop with a complement data pin, compared with kit_ff of kit.lib.
vs::cell gate_ff {
    title      "Flip-flop of the datasheet_agree cases"
    kind       flipflop
    site       CoreSite
    supplies   {VDD primary_power VSS primary_ground}
    pins {
        DP {VDD "data"}
        DN {VDD "data, inverted"}
        CK {VDD "clock"}
        Q  {VDD "state"}
        QN {VDD "state, inverted"}
    }
    function   {Q IQ QN IQN}
    ff         {IQ IQN clocked_on CK next_state DP}
    complement {DN DP}
    compare    {kit_ff {DP D CK CLK Q Q QN Q_N}}
    footprint  gate_ff
    description {Q takes DP at the rising edge of CK.}
    truth      {{DP CK Q} {1 rise 1} {0 rise 0}}
}
