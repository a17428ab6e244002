# gate_ff: a page of the datasheet_agree cases (its figure section only)

## Figures beside kit_ff

| Figure | typ gate_ff | typ kit_ff (Liberty) | Unit |
|---|---|---|---|
| area | 20.16 | 15.12 | um² |
| CK->Q, Q rising | 0.500 | 0.300 | ns |
| CK->Q, Q falling | 0.400 | 0.280 | ns |
| setup (DP/DN to CK) | -0.100 | 0.130 | ns |
| hold (DP/DN to CK) | 0.200 | -0.0400 | ns |
| setup + hold | 0.100 | 0.0900 | ns |
| energy per CK cycle, Q toggling | 0.100 | 0.0514 | pJ |
| energy per CK cycle, Q holding | 0.0600 | 0.0240 | pJ |
| leakage | 1230 | 600 | pW |
| DP input capacitance | 0.00200 | 0.00150 | pF |
| CK input capacitance | 0.0153 | 0.00280 | pF |

- typ: mos_tt, 25 C, VDD 1.20 V; CK slew 0.15 ns, output load 0.015 pF, output load of the energy figures 0.001 pF

gate_ff: ngspice on the extracted netlist.

Other measured figures of gate_ff:

| Figure | typ | Unit |
|---|---|---|
| DN input capacitance | 0.00210 | pF |
