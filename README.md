# vulpes-shift

Custom cells for the IHP SG13G2 open PDK that sit beside `sg13g2_stdcell`
in a block: sense-amplifier flip-flops, level shifters, isolation cells.
Every layout is generated here from a Tcl floorplan with the kit's own
device generators, and every view (GDS, LEF, Liberty, Verilog, datasheet)
is rebuilt from source.

## The two commands

    make          # every view of every cell
    make test     # every check; ends with "N passed, N failed"

Every corner (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C) is
characterised and checked by both. `make block` builds the spine block on
its own. CI runs `.ci/run`, which installs the Debian packages the checks
use (`tcl8.6`, `gawk`, `sed`, `make`, `git`; `apt-get` only when one is
missing), prints `unmet.tsv` (the figures not yet met) and then runs
`make test`.

Set-up: the kit in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`); without it
every command stops with `nokit`. The EDA tools are the machine's own
(Magic 8.3, netgen, KLayout with its Python module in `$PYTHON_EXE`,
ngspice 45, OpenROAD/OpenSTA, Yosys, Icarus, OpenROAD-flow-scripts in
`$FLOW_HOME`). KLayout's and Yosys's state goes to `build/.home/`, not
`HOME`. `make test` runs in 33 minutes pinned to 2 cores (62 CPU-minutes; 12.5 minutes on 8).

## Cells

<!-- cells: written by doc/readme.tcl -->
Figures from each cell's datasheet, at the table point it states: ours from
ngspice on the Magic-extracted netlist, the kit cell's beneath it from the
kit's Liberty, its pins named as our cell's.

| Cell | Size (um) | Area (um²) | Delays rise / fall, typ (ns) | Delays rise / fall, slow (ns) | Leakage, typ / slow (pW) |
|---|---|---|---|---|---|
| [dtsaff_1](doc/dtsaff_1.md) | 18.72 x 3.78 | 70.76 | CLK->Q 0.626 / 0.463 | CLK->Q 0.971 / 0.710 | 16700000 / 12200000 |
| sg13g2_dfrbp_1 (kit) | 13.92 x 3.78 | 52.62 | CLK->Q 0.312 / 0.287 | CLK->Q 0.464 / 0.432 | 567 / 2630 |
| [isolo_1](doc/isolo_1.md) | 2.88 x 3.78 | 10.89 | A->X 0.199 / 0.178; ISO->X 0.284 / 0.237 | A->X 0.290 / 0.258; ISO->X 0.417 / 0.352 | 154 / 786 |
| sg13g2_and2_1 (kit) | 2.4 x 3.78 | 9.07 | A->X 0.190 / 0.170; ISO->X 0.190 / 0.170 | A->X 0.278 / 0.248; ISO->X 0.278 / 0.248 | 138 / 635 |

![dtsaff_1 layout](doc/dtsaff_1.png)

![isolo_1 layout](doc/isolo_1.png)
<!-- end cells -->

Without mismatch, dtsaff_1 resolves +-1 mV at a 0.9 V common mode at the
typical and slow corners (extracted, any previous state: the decision
bench). Its input-referred offset is not measured yet (`unmet.tsv`).

## Adding a cell

A cell is two files in `cells/<cell>/`, and nothing else names it: make
takes every folder holding both.

- `<cell>.cdl`: the hand-written netlist, `.SUBCKT <cell>` with the ports
  in order and a `*.PININFO` line giving each port's direction (`I`, `O`,
  `B`). LVS compares the layout with it; the benches take its port order.
- `<cell>.tcl`: the Magic Tcl floorplan (`package require vulpes_layout`,
  then `vs::begin ...`), opened by one `vs::cell <cell> {key value ...}`
  block, the cell's declaration. `tcl/vulpes/decl.tcl` reads it for every
  step and checks it against the CDL (a fault stops with FILE:LINE).

| Key | Needed by | What it says | Read by |
|---|---|---|---|
| `title` | every cell | one line: the datasheet's heading | datasheet |
| `kind` | every cell | `combinational`, `flipflop`, `isolation` or `level_shifter` | make (which benches and checks), `char/char.tcl` (`comb.tcl` or `ff.tcl`), Liberty |
| `site` | every cell | a site of `decl::sites` (`CoreSite`) | make, datasheet (against the LEF) |
| `supplies` | every cell | each supply pin and its pg_type (`primary_power`, `primary_ground`); its voltage is the corner's of that name in `mk/corners.mk` | benches, Liberty `pg_pin`, datasheet |
| `pins` | every cell | each signal pin: `{SUPPLY "description"}`, the supply it swings to | benches, Liberty `related_power_pin`, datasheet |
| `function` | every cell | each output's Liberty function (a flip-flop's outputs name its state, `IQ`, `IQN`) | arcs and leakage states, Liberty and so Verilog, `sim/equiv.tcl`, datasheet truth table |
| `compare` | every cell | `{KITCELL {OURPIN KITPIN ...}}`: the kit cell to compare with and its pins for ours | `char/kitref.tcl`, the kit bench, datasheet, this table |
| `footprint` | every cell | Liberty `cell_footprint` | Liberty |
| `description` | every cell | the datasheet's words on the function | datasheet |
| `ff` | flip-flops | `{IQ IQN clocked_on CLK next_state D}` and any `clear`, `preset`: the Liberty `ff` group | flip-flop benches, Liberty, `sim/equiv.tcl`, `char/kitref.tcl` |
| `truth` | flip-flops | the datasheet's truth table, `{{head...} {row...}...}`; for other cells derived from `function` when absent | datasheet |
| `isolation` | isolation cells | `{enable PIN data PIN}` | Liberty |
| `complement` | optional | `{INN INP}`: INN is driven as the inverse of INP | benches |
| `sense` | optional | `{INP INN}`: a sense amplifier; the analog decision bench runs | make (`sim/decide.tcl`, `tests/sta_arc.tcl`) |

What each step reads, in order:

1. `flow/cdl.tcl` checks the CDL; `flow/cells_mk.tcl` gives make the
   declaration's `kind`, `site`, `compare` and `sense`.
2. Magic runs the floorplan: GDS, DRC (Magic and the kit's KLayout deck),
   extraction, LVS against the CDL (netgen and the kit's KLayout deck), the
   LEF abstract, merged into `lef/vulpes_shift.lef`.
3. `char/char.tcl` characterises the extracted netlist at each corner from
   the declaration; `char/cell_lib.tcl` writes the cell's Liberty group and
   its datasheet figures; `char/library.tcl` the Liberty of each corner,
   `flow/verilog.tcl` the Verilog from the typical one.
4. `char/kitref.tcl` reads the `compare` cell's figures from the kit's
   Liberty, named as ours; when that cell has no state, `char/char.tcl -kit`
   also runs our benches on the kit's own netlist of it.
5. `sim/equiv.tcl` runs the extracted netlist against the Verilog model;
   a `sense` cell also gets `sim/decide.tcl`.
6. `doc/datasheet.tcl` writes `doc/<cell>.md` (with `doc/<cell>.png` of
   `flow/png.py`), and `tclsh doc/readme.tcl -readme README.md -celldir
   cells -doc doc -corners "typ slow"` the table above from the
   datasheets (`make test` checks it with `-check`).
7. A row cell the block should use goes into `VULPES_CELLS` of
   `block/spine/config.mk` and the block's RTL.

`make` then rebuilds the committed views (`lib/`, `lef/`, `verilog/`,
`doc/`).

A planted fault is one line of `tests/cases/faults/planted.tcl`: `NAME CELL EDIT`,
EDIT being `{swap_pins P Q}` (the labels of pins P and Q exchanged) or
`{replace REGEX TEXT}` (the one line of the cell source matching REGEX
replaced by TEXT). `flow/fault.tcl` applies it to a copy of the cell's
source at build time, under `build/faults/NAME/`; both LVS runners and
the equivalence bench (and for a sense amplifier the decision bench) must
then fail.

## Where things are

| Path | What |
|---|---|
| `cells/<cell>/<cell>.tcl`, `.cdl` | a cell: Magic Tcl floorplan and hand-written netlist |
| `tcl/vulpes/layout.tcl` | the layout procedures every cell source uses (rails, taps, devices, gates, wires, pins) |
| `tcl/vulpes/decl.tcl` | the reader of a cell's declaration (`vs::cell`), for every step |
| `tests/cases/faults/planted.tcl` | planted faults, one a line, applied to copies of cell sources; the checks must reject each |
| `flow/` | Magic build, DRC, extraction and LEF scripts, CDL checker, fault maker, Verilog writer, KLayout abutment and picture scripts |
| `sim/`, `char/` | equivalence and decision benches, characterisation, Liberty writer, kit reference figures (Tcl driving ngspice) |
| `lib/`, `lef/`, `verilog/`, `doc/` | the views: Liberty per corner, LEF, Verilog with `specify`, datasheets |
| `block/spine/` | OpenROAD-flow-scripts block: an 8-bit counter through isolo_1 into dtsaff_1 |
| `mk/`, `tests/` | the make rules of each step and the checks that judge them |
| `unmet.tsv` | figures not yet met (a header only when all are) |

Build output goes to `build/<cell>/<step>/`, one folder per step.
