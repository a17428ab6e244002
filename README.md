# vulpes-shift

Custom cells for the IHP SG13G2 open PDK that sit beside `sg13g2_stdcell`
in a block: sense-amplifier flip-flops, level shifters, isolation cells.
Every layout is generated here from a Tcl floorplan with the kit's own
device generators, and every view (GDS, LEF, Liberty, Verilog, datasheet)
is rebuilt from source.

## The two commands

    make          # every view of every cell
    make test     # every check; ends with "N passed, N failed"

Both set the machine up first (`flow/setup.sh`, idempotent):

- Debian packages: `tcl8.6`, `make`, `git`, `sed`, `gawk`; when one is
  missing, `apt-get update` once and `apt-get install -y` of all of them
  (make itself does this when `tclsh` is missing; `.ci/run` always asks).
- The tools that come with the machine are checked, each missing one
  named in its own error: the kit in `$PDK_ROOT/ihp-sg13g2` (default
  `/opt/pdk`; without it every command stops with `nokit`), Magic, netgen,
  KLayout, ngspice 45, OpenROAD and OpenSTA, Yosys with `read_slang`,
  Icarus, the `klayout` and `docopt` modules of `$PYTHON_EXE` (for the
  kit's `run_drc.py` and `run_lvs.py`), OpenROAD-flow-scripts in
  `$FLOW_HOME` with its `ihp-sg13g2` platform.
- The project's Python venv, `build/venv`, over `$PYTHON_EXE`: every
  Python script (ours and the kit's) runs in it, and the modules our
  scripts import (`python-requirements.txt`: `klayout`) are installed
  into it when it cannot import them.
- Nothing is written into `HOME`: KLayout's, Yosys's and pip's state goes
  to `build/.home/`. `.ci/run` fails when an empty `HOME` is not empty
  after the run.

Views are built at every corner (typ 1.20 V 25 C, slow 1.08 V 125 C, fast
1.32 V -40 C) and checked at each. `make block` builds the spine block on
its own. CI runs `.ci/run`: set-up, `unmet.tsv` (the figures not yet met),
then `make test` with the user's cases beside the clone (`SHARED=../shared`:
the netlists of `cases/c-1/` through both LVS runners; without that folder
the run fails and says so). `make test` runs in two stages: first the
central cells (every flip-flop with its Liberty arcs) and the routed
block, then every other test; the second runs only when the first passed,
and what did not run counts as failed. `make test` takes 37 minutes
pinned to 2 cores (`taskset -c 0,1`, 70 CPU-minutes), from a fresh clone
with an empty `HOME`.

`make findings` writes `doc/kit-findings.md`: the kit's own nearest cells
(each cell's `compare`, and `sg13g2_inv_1`) through the same checks as
ours, DRC, abutment, both LVS, extraction and our characterisation, and
the kit's Liberty against it point by point. `make test` runs their
physical checks; the characterisation of the kit's flip-flop alone costs
about 34 CPU-minutes, so it runs here only.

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
  `B`). LVS compares the layout with it, the port order too; the benches
  take its port order.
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
   LEF abstract, merged into `lef/vulpes_shift.lef`. Both LVS runners match
   ports by name, so each runner's LVS (`tests/lvs_result.tcl`) also
   compares the CDL's `.SUBCKT` port order with the layout's: the port
   numbers of the cell as Magic built it, `build/<cell>/layout/<cell>.mag`
   (`vs::finish` numbers the ports in the order of the source's `vs::pin`
   calls, then VDD and VSS; Magic's extraction and LEF are written from that
   file; the GDS holds no port numbers, so LVS of a damaged GDS copy reads
   its cell's). Another order, a port missing or one more is a mismatch of
   each runner, named with both orders and the file
   (`tests/port_order.tcl`). The tolerances on W and L are the
   runners' own: netgen's the kit's setup file gives (1 % for MOS); the
   kit's KLayout deck sets none for MOS, so KLayout's built-in 1e-6
   relative applies (measured: +0.9 ppm matches, +1.1 ppm does not).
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
8. Every cell then gets, with no edit: damaged copies of its GDS, LEF and
   Liberty that the checks must reject (`damage.report` lists them), damaged
   copies of its CDL that LVS alone must reject (two ports exchanged; one
   transistor's W or L just past each runner's tolerance) or, just inside a
   runner's tolerance, accept, the LEF against its layout, the XOR with the
   kit's cells, and the independent re-measurement of every Liberty entry.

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
| `flow/` | Magic build, DRC, extraction and LEF scripts, CDL checker, fault maker, Verilog writer, KLayout abutment and picture scripts, set-up (`setup.sh`) |
| `sim/`, `char/` | equivalence and decision benches, characterisation, Liberty writer, kit reference figures (Tcl driving ngspice) |
| `lib/`, `lef/`, `verilog/`, `doc/` | the views: Liberty per corner, LEF, Verilog with `specify`, datasheets, findings on the kit's cells (`doc/kit-findings.md`) |
| `block/spine/` | OpenROAD-flow-scripts block: an 8-bit counter through isolo_1 into dtsaff_1; `constraint.sdc` holds SPEC.md's sign-off values, `signoff.mk` the corners and their OpenRCX rules |
| `mk/`, `tests/` | the make rules of each step and the checks that judge them |
| `flow/damage.py`, `mk/damage.mk` | damaged copies of every cell's GDS (`build/damage/`): a space under the rule, a contact removed, two inputs swapped, an inner node cut; DRC, LVS or the extracted simulation must reject each |
| `tests/lvs_result.tcl`, `tests/port_order.tcl` | the LVS judge: a runner's report, and the CDL's `.SUBCKT` port order against the layout's port numbers (`build/<cell>/layout/<cell>.mag`); used for every cell's LVS, its damaged copies, planted faults and the shared cases (the routed block and the kit's cells, whose GDS carries no port numbers, are judged on the report alone) |
| `flow/cdl_damage.tcl`, `mk/damage_cdl.mk` | damaged copies of every cell's landed CDL (`build/damage/<cell>/cdl_<damage>/`), both LVS runners on the cell's built layout: the first two ports exchanged on the `.SUBCKT` line (both must mismatch); W, then L, of the first transistor with no parallel twin (when each has one: the first and its twins) up by 1.1 x a runner's tolerance (that runner must mismatch) and by 0.9 x (it must match); netgen's tolerance read from the kit's setup file (1 %), KLayout's built-in 1e-6 relative stated there, with how it was measured |
| `mk/shared_cases.mk` | the user's cases beside the clone (`SHARED`, `../shared`): each netlist of `cases/c-1/` through both LVS runners on its cell's layout (the cell: the name before the first dot), each must mismatch (`c-1.<file>`); `shared.c-1` fails when the folder is absent, and `.ci/run` says so |
| `tests/lef_layout.py` | the LEF against the layout: pins on their net's metal, OBS over the rest, SIZE the boundary; a copy with a pin moved off must fail |
| `tests/kit_xor.py` | Activ, GatPoly and Metal1 of every cell XORed with every kit cell: none may be equal; the nearest kit cell named |
| `tests/remeasure.tcl`, `tests/remeasure/` | an independent bench (no code shared with `char/`) that re-measures every Liberty entry at a point between the indexes; `tests/liberty_agree.tcl` judges the Liberty against it, and damaged copies of the Liberty against it |
| `tests/cases/<check>/*.case` | gate cases: each check run on inputs just inside and just past each of its limits (`tests/gate_case.tcl`; inputs made by `tests/case_inputs.tcl`, `tests/gds_edit.py`) |
| `tests/cases/faults/planted.tcl` | planted faults, one a line, applied to copies of cell sources; the checks must reject each |
| `unmet.tsv` | figures not yet met (a header only when all are) |

Build output goes to `build/<cell>/<step>/`, one folder per step.
