# dtsaff_1: Double-tail sense-amplifier flip-flop

vulpes-shift library for the IHP SG13G2 open PDK. Written by
`doc/datasheet.tcl` from the cell's declaration and measured figures:
do not edit by hand.

## Function

A clocked differential input: at the rising edge of CLK the double-tail
latch-type sense amplifier decides the sign of INP - INN, and an SR latch
holds the decision on Q (QN its complement) until the next rising edge.
While CLK is low the sense amplifier resets (its outputs are clamped low)
and the latch keeps Q. In a digital block INN is the inverse of INP and the
cell stores INP, as its Liberty and Verilog models say. Driven with analog
levels it decides the sign of INP - INN: without mismatch it resolves
+-1 mV at a 0.9 V common mode (the decision bench); its offset is not
measured yet. With CLK held high and the data changed after the edge, the
Di node left floating drifts and half turns on a clamp against the latch:
the cell then draws microamperes, which its leakage figure averages in.

| INP - INN | CLK | Q next | QN next |
|---|---|---|---|
| > 0 | rise | 1 | 0 |
| < 0 | rise | 0 | 1 |
| any | 0, 1, fall | Q | QN |

## Pins

| Pin | Direction | Use | Supply | Description |
|---|---|---|---|---|
| INP | input | signal | VDD | positive input of the sense amplifier |
| INN | input | signal | VDD | negative input of the sense amplifier |
| CLK | input | signal | VDD | clock: samples at the rising edge, resets the sense amplifier while low |
| Q | output | signal | VDD | sign(INP - INN) taken at the last rising edge of CLK |
| QN | output | signal | VDD | complement of Q |
| VDD | inout | power | 1.20 V typ, 1.08 V slow, 1.32 V fast | primary power |
| VSS | inout | ground | 0 V | primary ground |

## Size

18.720 um x 3.780 um = 70.76 um², 39 sites of CoreSite;
sg13g2_dfrbp_1 is 13.92 um x 3.78 um = 52.62 um².

![layout of dtsaff_1](dtsaff_1.png)

## Figures beside sg13g2_dfrbp_1

| Figure | typ dtsaff_1 | typ sg13g2_dfrbp_1 (Liberty) | slow dtsaff_1 | slow sg13g2_dfrbp_1 (Liberty) | fast dtsaff_1 | fast sg13g2_dfrbp_1 (Liberty) | Unit |
|---|---|---|---|---|---|---|---|
| area | 70.76 | 52.62 | 70.76 | 52.62 | 70.76 | 52.62 | um² |
| CLK->Q, Q rising | 0.626 | 0.312 | 0.972 | 0.464 | 0.420 | 0.215 | ns |
| CLK->Q, Q falling | 0.463 | 0.287 | 0.711 | 0.432 | 0.312 | 0.202 | ns |
| setup (INP/INN to CLK) | -0.0919 | 0.138 | -0.153 | 0.221 | -0.0499 | 0.0940 | ns |
| hold (INP/INN to CLK) | 0.216 | -0.0499 | 0.280 | -0.0641 | 0.170 | -0.0332 | ns |
| setup + hold | 0.124 | 0.0884 | 0.127 | 0.157 | 0.120 | 0.0608 | ns |
| energy per CLK cycle, Q toggling | 0.104 | 0.0771 | 0.0829 | 0.0616 | 0.131 | 0.0988 | pJ |
| energy per CLK cycle, Q holding | 0.0672 | 0.0260 | 0.0532 | 0.0212 | 0.0856 | 0.0330 | pJ |
| leakage | 16700000 | 567 | 12200000 | 2630 | 41500000 | 1160 | pW |
| INP input capacitance | 0.00172 | 0.00155 | 0.00166 | 0.00146 | 0.00181 | 0.00165 | pF |
| CLK input capacitance | 0.0153 | 0.00280 | 0.0148 | 0.00261 | 0.0158 | 0.00302 | pF |

- typ: mos_tt, 25 C, VDD 1.20 V; CLK slew 0.174 ns, output load 0.0234 pF, output load of the energy figures 0.001 pF
- slow: mos_ss, 125 C, VDD 1.08 V; CLK slew 0.174 ns, output load 0.0234 pF, output load of the energy figures 0.001 pF
- fast: mos_ff, -40 C, VDD 1.32 V; CLK slew 0.174 ns, output load 0.0234 pF, output load of the energy figures 0.001 pF

dtsaff_1: ngspice on the extracted netlist.
sg13g2_dfrbp_1 (Liberty): the kit's Liberty, interpolated at the same point.
Pins compared, ours = the kit cell's: INP = D, CLK = CLK, Q = Q, QN = Q_N.

Other measured figures of dtsaff_1:

| Figure | typ | slow | fast | Unit |
|---|---|---|---|---|
| INN input capacitance | 0.00173 | 0.00166 | 0.00183 | pF |
