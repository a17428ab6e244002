# dtsaff_1: Double-tail sense-amplifier flip-flop

vulpes-shift library, IHP SG13G2 (1.2 V core devices). Written by
`doc/datasheet.tcl` from measured figures: do not edit by hand.

## Function

A clocked differential input: at the rising edge of CLK the double-tail
latch-type sense amplifier decides the sign of INP - INN, and an SR latch
holds the decision on Q (QN its complement) until the next rising edge.
While CLK is low the sense amplifier resets (its outputs are clamped low)
and the latch keeps Q. The inputs may be analog levels: the cell's checks
require the right decision for +1 mV and -1 mV at a 0.9 V common mode.
With INP equal to INN the decision is undefined (the Verilog model gives X).

| INP - INN | CLK | Q next | QN next |
|---|---|---|---|
| > 0 | rise | 1 | 0 |
| < 0 | rise | 0 | 1 |
| = 0 | rise | X | X |
| any | 0, 1, fall | Q | QN |

## Pins

| Pin | Direction | Use | Description |
|---|---|---|---|
| INP | input | signal | positive input of the sense amplifier |
| INN | input | signal | negative input of the sense amplifier |
| CLK | input | signal | clock: samples at the rising edge, resets the sense amplifier while low |
| Q | output | signal | sign(INP - INN) taken at the last rising edge of CLK |
| QN | output | signal | complement of Q |
| VDD | inout | power | 1.2 V supply (Metal1 rail, top) |
| VSS | inout | ground | ground (Metal1 rail, bottom) |

## Size

18.720 um x 3.780 um = 70.76 um², 39 sites of CoreSite;
sg13g2_dfrbp_1 is 13.92 um x 3.78 um = 52.62 um².

![layout of dtsaff_1](dtsaff_1.png)

## Figures beside sg13g2_dfrbp_1

| Figure | typ dtsaff_1 | typ sg13g2_dfrbp_1 | slow dtsaff_1 | slow sg13g2_dfrbp_1 | Unit |
|---|---|---|---|---|---|
| area | 70.76 | 52.62 | 70.76 | 52.62 | um² |
| CLK->Q, Q rising | 0.624 | 0.312 | 0.968 | 0.464 | ns |
| CLK->Q, Q falling | 0.461 | 0.287 | 0.707 | 0.432 | ns |
| setup (INP/INN to CLK) | -0.0652 | 0.138 | -0.108 | 0.221 | ns |
| hold (INP/INN to CLK) | 0.138 | -0.0499 | 0.189 | -0.0641 | ns |
| setup + hold | 0.0724 | 0.0884 | 0.0805 | 0.157 | ns |
| energy per cycle | 0.104 | 0.0771 | 0.0829 | 0.0616 | pJ |
| leakage | 621 | 567 | 3180 | 2634 | pW |

- typ: mos_tt, 1.20 V, 25 C
- slow: mos_ss, 1.08 V, 125 C

sg13g2_dfrbp_1 figures are read from the kit's Liberty; dtsaff_1 figures come from
ngspice runs on the extracted netlist.

Other measured figures of dtsaff_1:

| Figure | typ | slow | Unit |
|---|---|---|---|
| clk_slew | 0.174 | 0.174 | ns |
| load | 0.0234 | 0.0234 | pF |
| energy_load | 0.00100 | 0.00100 | pF |
| energy_idle | 0.0671 | 0.0535 | pJ |
| cap_clk | 0.0153 | 0.0149 | pF |
| cap_inp | 0.00185 | 0.00176 | pF |
| cap_inn | 0.00185 | 0.00176 | pF |
