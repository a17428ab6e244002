# gate_and: a page of the datasheet_agree cases (its figure section only)

## Figures beside kit_and

| Figure | typ gate_and | typ kit_and (our bench) | typ kit_and (Liberty) | Unit |
|---|---|---|---|---|
| area | 9.07 | 9.07 | 9.07 | um² |
| A->Y, Y rising | 0.200 | 0.200 | 0.190 | ns |
| A->Y, Y falling | 0.180 | 0.180 | 0.170 | ns |
| B->Y, Y rising | 0.210 | 0.205 | 0.195 | ns |
| B->Y, Y falling | 0.190 | 0.185 | 0.180 | ns |
| leakage | 150 | 100 | 138 | pW |
| A input capacitance | 0.00300 | 0.00300 | 0.00254 | pF |
| B input capacitance | 0.00280 | 0.00290 | 0.00260 | pF |

- typ: mos_tt, 25 C, VDD 1.20 V; input slew 0.15 ns, output load 0.015 pF
