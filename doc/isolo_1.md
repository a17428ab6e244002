# isolo_1: Isolation cell, output clamped to 0

vulpes-shift library for the IHP SG13G2 open PDK. Written by
`doc/datasheet.tcl` from the cell's declaration and measured figures:
do not edit by hand.

## Function

X follows A while ISO is low; while ISO is high X is clamped to 0 whatever A
does, so that a powered-down or undefined A cannot reach the logic after it.

| A | ISO | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Pins

| Pin | Direction | Use | Supply | Description |
|---|---|---|---|---|
| A | input | signal | VDD | data input |
| ISO | input | signal | VDD | isolation enable: X is held at 0 while ISO is high |
| X | output | signal | VDD | A while ISO is low, 0 while ISO is high |
| VDD | inout | power | 1.20 V typ, 1.08 V slow, 1.32 V fast | primary power |
| VSS | inout | ground | 0 V | primary ground |

## Size

2.880 um x 3.780 um = 10.89 um², 6 sites of CoreSite;
sg13g2_and2_1 is 2.4 um x 3.78 um = 9.07 um².

![layout of isolo_1](isolo_1.png)

## Figures beside sg13g2_and2_1

| Figure | typ isolo_1 | typ sg13g2_and2_1 (our bench) | typ sg13g2_and2_1 (Liberty) | slow isolo_1 | slow sg13g2_and2_1 (our bench) | slow sg13g2_and2_1 (Liberty) | fast isolo_1 | fast sg13g2_and2_1 (our bench) | fast sg13g2_and2_1 (Liberty) | Unit |
|---|---|---|---|---|---|---|---|---|---|---|
| area | 10.89 | 9.07 | 9.07 | 10.89 | 9.07 | 9.07 | 10.89 | 9.07 | 9.07 | um² |
| A->X, X rising | 0.199 | 0.190 | 0.190 | 0.290 | 0.278 | 0.278 | 0.141 | 0.134 | 0.136 | ns |
| A->X, X falling | 0.177 | 0.170 | 0.170 | 0.257 | 0.246 | 0.248 | 0.124 | 0.118 | 0.119 | ns |
| ISO->X, X rising | 0.284 | 0.190 | 0.190 | 0.416 | 0.278 | 0.278 | 0.197 | 0.134 | 0.136 | ns |
| ISO->X, X falling | 0.236 | 0.170 | 0.170 | 0.351 | 0.246 | 0.248 | 0.165 | 0.118 | 0.119 | ns |
| leakage | 154 | 115 | 138 | 786 | 627 | 635 | 291 | 200 | 285 | pW |
| A input capacitance | 0.00376 | 0.00298 | 0.00254 | 0.00358 | 0.00283 | 0.00238 | 0.00394 | 0.00316 | 0.00273 | pF |
| ISO input capacitance | 0.00234 | 0.00298 | 0.00254 | 0.00225 | 0.00283 | 0.00238 | 0.00243 | 0.00316 | 0.00273 | pF |

- typ: mos_tt, 25 C, VDD 1.20 V; input slew 0.174 ns, output load 0.0234 pF
- slow: mos_ss, 125 C, VDD 1.08 V; input slew 0.174 ns, output load 0.0234 pF
- fast: mos_ff, -40 C, VDD 1.32 V; input slew 0.174 ns, output load 0.0234 pF

isolo_1: ngspice on the extracted netlist.
sg13g2_and2_1 (our bench): the kit's netlist of the cell through the same benches.
sg13g2_and2_1 (Liberty): the kit's Liberty, interpolated at the same point.
Pins compared, ours = the kit cell's: A = A, ISO = A, X = X.
