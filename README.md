# vulpes-shift

Custom cells for the IHP SG13G2 open PDK that sit beside `sg13g2_stdcell`
in a block: sense-amplifier flip-flops, level shifters, isolation cells.
Every layout is generated here from a Tcl floorplan with the kit's own
device generators, and every view (GDS, LEF, Liberty, Verilog, datasheet)
is rebuilt from source.

## The two commands

    make          # every view of every cell
    make test     # every check; ends with "N passed, N failed"

`make corners` adds the corners CI does not run (fast, 1.32 V, -40 C).
`make block` builds the spine block on its own. CI runs `.ci/run`, which
prints `unmet.tsv` (the figures not yet met) and then `make test`.

Set-up: the kit in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`); without it
every command stops with `nokit`. The tools are the machine's own (Magic
8.3, netgen, KLayout with its Python module in `$PYTHON_EXE`, ngspice 45,
OpenROAD/OpenSTA, Yosys, Icarus, OpenROAD-flow-scripts in `$FLOW_HOME`);
nothing is installed. `make test` runs in about 8 minutes on 2 cores.

## Cells

Figures are from ngspice on the Magic-extracted netlist (CLK slew
0.174 ns, load 23.4 fF), beside `sg13g2_dfrbp_1` from the kit's Liberty.

| Cell | Size (um) | Area (um²) | CLK->Q rise / fall (ns), typ | slow | setup + hold (ns), typ / slow | energy per cycle (pJ), typ | leakage (pW), typ / slow |
|---|---|---|---|---|---|---|---|
| [dtsaff_1](doc/dtsaff_1.md) | 18.72 x 3.78 | 70.76 | 0.624 / 0.461 | 0.968 / 0.707 | 0.072 / 0.081 | 0.104 | 621 / 3180 |
| sg13g2_dfrbp_1 (kit) | 13.92 x 3.78 | 52.62 | 0.312 / 0.287 | 0.464 / 0.432 | 0.088 / 0.157 | 0.077 | 567 / 2634 |

dtsaff_1 resolves +-1 mV at a 0.9 V common mode at the typical and slow
corners (extracted, any previous state).

![dtsaff_1 layout](doc/dtsaff_1.png)

## Where things are

| Path | What |
|---|---|
| `cells/<cell>/<cell>.tcl`, `.cdl` | a cell: Magic Tcl floorplan and hand-written netlist |
| `tcl/vulpes/layout.tcl` | the layout procedures every cell source uses (rails, taps, devices, gates, wires, pins) |
| `faults/` | planted faults: cell sources with one fault each, which the checks must reject |
| `flow/` | Magic build, DRC, extraction and LEF scripts, CDL checker, KLayout abutment and picture scripts |
| `sim/`, `char/` | decision benches, characterisation and Liberty writer (Tcl driving ngspice) |
| `lib/`, `lef/`, `verilog/`, `doc/` | the views: Liberty per corner, LEF, Verilog with `specify`, datasheets |
| `block/spine/` | OpenROAD-flow-scripts block: an 8-bit counter sampled by dtsaff_1 |
| `mk/`, `tests/` | the make rules of each step and the checks that judge them |
| `unmet.tsv` | figures not yet met (a header only when all are) |

Build output goes to `build/<cell>/<step>/`, one folder per step.
