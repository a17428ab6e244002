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
then `make test` with the issues' cases beside the clone
(`SHARED=../shared`: each file of `cases/c-N/` run as its README asks;
without that folder the run fails and says so). `make test` runs in two
stages: first every check of the central cells (those whose declaration
says `release 1`: the mission's five first cells) and of their planted
faults, every flip-flop with its Liberty arcs, the library's Liberty, the
routed block and the issues' cases, then every other test; the second
runs only when the first passed, and what did not run counts as failed.
`make test` takes 34 minutes pinned to 2 cores (`taskset -c 0,1`, 63
CPU-minutes), as `.ci/run` runs it from a fresh clone with an empty
`HOME`: `flow/ci_time.sh` measures that run and writes `doc/ci-time.md`
(which commit, on what machine), and `readme.ci_time` holds this sentence
to it and the run to a budget of 40 minutes: CI's limit is 60, and a
slower or busier runner must not eat the margin (two other such runs
beside it made it 16 % longer here).

`make findings` writes `doc/kit-findings.md`: the kit's own nearest cells
(each cell's `compare`, and `sg13g2_inv_1`) through the same checks as
ours, DRC, abutment, both LVS, extraction and our characterisation, and
the kit's Liberty against it point by point. `make test` runs their
physical checks; the characterisation of the kit's flip-flop alone takes
about 11 minutes a corner with two simulations side by side (typ and
slow: about 45 CPU-minutes), so it runs here only.

## Cells

<!-- cells: written by doc/readme.tcl -->
Figures from each cell's datasheet, at the table point it states: ours from
ngspice on the Magic-extracted netlist, the kit cell's beneath it from the
kit's Liberty, its pins named as our cell's.

| Cell | Size (um) | Area (um²) | Delays rise / fall, typ (ns) | Delays rise / fall, slow (ns) | Leakage, typ / slow (pW) |
|---|---|---|---|---|---|
| [dtsaff_1](doc/dtsaff_1.md) | 18.72 x 3.78 | 70.76 | CLK->Q 0.626 / 0.463 | CLK->Q 0.972 / 0.711 | 16700000 / 12200000 |
| sg13g2_dfrbp_1 (kit) | 13.92 x 3.78 | 52.62 | CLK->Q 0.312 / 0.287 | CLK->Q 0.464 / 0.432 | 567 / 2630 |
| [isolo_1](doc/isolo_1.md) | 2.88 x 3.78 | 10.89 | A->X 0.199 / 0.177; ISO->X 0.284 / 0.236 | A->X 0.290 / 0.257; ISO->X 0.416 / 0.351 | 154 / 786 |
| sg13g2_and2_1 (kit) | 2.4 x 3.78 | 9.07 | A->X 0.190 / 0.170; ISO->X 0.190 / 0.170 | A->X 0.278 / 0.248; ISO->X 0.278 / 0.248 | 138 / 635 |

![dtsaff_1 layout](doc/dtsaff_1.png)

![isolo_1 layout](doc/isolo_1.png)
<!-- end cells -->

Without mismatch, dtsaff_1 resolves +-1 mV at a 0.9 V common mode at the
typical and slow corners (extracted, any previous state: the decision
bench). Its input-referred offset is not measured yet (`unmet.tsv`).

## What judges the figures

Every number of a datasheet, of the README's cell table (written from the
datasheets: `readme.table` checks it) and of `unmet.tsv` is checked:

- the Liberty entries (each table, capacitance, leakage) against an
  independent re-measurement, `tests/remeasure.tcl` (no code of `char/`
  or `sim/`), between the index points: `<cell>.liberty_remeasure_<corner>`
  (`tests/liberty_agree.tcl`; 5 % or 2 ps, 5 % capacitances, 10 % energy
  and leakage);
- each page, the committed one and the one written again from the
  current figures: `<cell>.datasheet_agree` (`tests/datasheet_agree.tcl`).
  Figures that are Liberty entries at the stated point (area, CLK->Q and
  A->X delays, leakage, input capacitances) against the built Liberty read
  there, and the kit cell's "(Liberty)" column against the kit's Liberty
  file, read by the judge itself: the page must print the value rounded
  (within 0.6 of a unit in its last digit). Figures that are not Liberty
  entries (a flip-flop's energy per cycle toggling and holding at 1 fF,
  setup and hold at the stated slews as the largest over edges and data
  pins without the guard band, and their sum; the kit cell's "(our
  bench)" column) against `tests/remeasure_figures.tcl`, the bench of
  `tests/remeasure/` at the page's stated point, within 3 ps for a time
  and 3 % for an energy (the kit bench: 1 % for delays, capacitances and
  leakage), beyond half a unit of the printed last digit. The limits are
  two to four times what the two benches give apart (below), and far
  inside a factor of 2, setup printed for hold, or the smaller data
  edge's setup or hold for the larger one (dtsaff_1 typ: setup -0.1039 against
  -0.0918 ns; hold, INP rising 0.207 against 0.215 ns);
- `unmet.tsv`: a row of a cell whose measured column holds numbers (area,
  leakage, delays at the worst table point, energy per cycle, setup + hold
  window, pin capacitance) is judged by the same test as the page's
  figure; whether the row belongs there at all, by `targets`.

What the two independent benches give apart at the stated point (`char/`
against `tests/remeasure_figures.tcl`, dtsaff_1, the clock low 10 ns
before each edge in both; the bench counts each edge's energy over 4 ns,
`char/` over 0.9 ns after a falling edge, where a tail of about 0.5 fJ
remains, most of the holding energy's difference):

| Figure | typ | slow | fast |
|---|---|---|---|
| setup | +1.50 ps | +0.08 ps | +0.96 ps |
| hold | -0.24 ps | -0.74 ps | -0.27 ps |
| energy per cycle, toggling | +0.17 % | +0.61 % | +0.36 % |
| energy per cycle, holding | +1.12 % | +1.83 % | +1.43 % |
| sg13g2_and2_1, delays (the largest) | -0.18 % | -0.24 % | -0.23 % |
| sg13g2_and2_1, capacitances, leakage | -0.06 %, 0 | +0.26 %, 0 | +0.03 %, 0 |

The datasheets state no clock period: with the clock low 5 ns before the
edge instead of 10 ns, dtsaff_1's hold at the slow corner is 4.4 ps
smaller.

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
| `release` | optional | the mission's part: `1` the first five cells (central: `make test` checks them in its first stage), `2` the next release (the default), `3` the option | make (the stages of `make test`; `stage.central` holds the first five, as `tests/cases/central_cells/first_release.txt` lists them, to `1` and no other cell) |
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
   kit's cells, and the independent re-measurement of every Liberty entry
   and of what the cell does, against which the Liberty's and the
   Verilog's entries that no number shows are judged (timing sense and
   type, functions, the ff group and clock, isolation roles, each
   output's supplies).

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
| `flow/ci_time.sh`, `doc/ci-time.md`, `tests/ci_time.tcl` | CI's time measured as CI runs it (a fresh clone, an empty `HOME`, 2 cores), its report, and the check that the README quotes it and that it holds the budget |
| `flow/damage.py`, `mk/damage.mk` | damaged copies of every cell's GDS (`build/damage/`): a space under the rule, a contact removed, two inputs swapped, an inner node cut; DRC, LVS or the extracted simulation must reject each |
| `tests/lvs_result.tcl`, `tests/port_order.tcl` | the LVS judge: a runner's report, and the CDL's `.SUBCKT` port order against the layout's port numbers (`build/<cell>/layout/<cell>.mag`); used for every cell's LVS, its damaged copies, planted faults and the shared cases (the routed block and the kit's cells, whose GDS carries no port numbers, are judged on the report alone) |
| `flow/cdl_damage.tcl`, `mk/damage_cdl.mk` | damaged copies of every cell's landed CDL (`build/damage/<cell>/cdl_<damage>/`), both LVS runners on the cell's built layout: the first two ports exchanged on the `.SUBCKT` line (both must mismatch); W, then L, of the first transistor with no parallel twin (when each has one: the first and its twins) up by 1.1 x a runner's tolerance (that runner must mismatch) and by 0.9 x (it must match); netgen's tolerance read from the kit's setup file (1 %), KLayout's built-in 1e-6 relative stated there, with how it was measured |
| `mk/shared_cases.mk`, `tests/shared_cases.tcl` | the issues' cases beside the clone (`SHARED`, `../shared`), run as they are every time: each netlist of `cases/c-1/` through both LVS runners on its cell's layout (the cell: the name before the first dot), each must mismatch (`case.c-1.<file>`); each file of `cases/c-2/` through `tests/liberty_reject.tcl` (`case.c-2.<file>`); `case.shared` fails when a folder is absent or empty |
| `tests/lef_layout.py` | the LEF against the layout: pins on their net's metal, OBS over the rest, SIZE the boundary; a copy with a pin moved off must fail |
| `tests/kit_xor.py` | Activ, GatPoly and Metal1 of every cell XORed with every kit cell: none may be equal; the nearest kit cell named |
| `tests/remeasure.tcl`, `tests/remeasure/` | an independent bench (no code shared with `char/`) that re-measures every Liberty entry at a point between the indexes, and what the cell does without reading its declaration's functions: a cell without state's truth table (every input state held), hence its arcs and their senses; a flip-flop's capturing edge (its rising edge moves the outputs, its falling edge with the data opposite does not) and the level each output takes for each data value; each output's high and low voltage |
| `tests/liberty_agree.tcl`, `tests/liberty_behaviour.tcl` | the Liberty against the re-measurement: every number, and every entry no number shows (timing_sense, timing_type, function, ff group and `clock`, isolation enable and data pins, related power and ground pins); `tests/liberty_damage.tcl` damaged copies of each (a delay halved, rise and fall swapped, hold for setup, capacitance doubled, the smaller edge for the larger, a sense flipped, an edge swapped, a function inverted, isolation roles exchanged), each of which it must reject |
| `tests/verilog_behaviour.tcl` | the Verilog's specify block against the re-measurement: each path's polarity, edge and data sense |
| `tests/liberty_reject.tcl` | a changed Liberty file or cell source (the inputs of `../shared/cases/c-2/`) must make the Liberty disagree with the re-measurement; the Liberty written from each cell's own source must not (`<cell>.liberty_from_source`) |
| `tests/remeasure_figures.tcl`, `tests/datasheet_agree.tcl`, `mk/views_agree.mk` | the same bench measures the datasheets' own figures (a flip-flop's energy per cycle, setup, hold; the kit cell's "our bench" column) at the page's point; the judge holds every figure of each page and every measured value of the cell's `unmet.tsv` rows to it, to the built Liberty or to the kit's Liberty (`<cell>.datasheet_agree`, see "What judges the figures") |
| `tests/cases/<check>/*.case` | gate cases: each check run on inputs just inside and just past each of its limits (`tests/gate_case.tcl`; inputs made by `tests/case_inputs.tcl`, `tests/gds_edit.py`) |
| `tests/extrema.tcl`, `tests/extrema.py`, `tests/cases/extrema/` | every least, largest or worst value that is judged, reported or written (max_capacitance, the setup and hold figures, the guard band, the worst points, the limits, the block's worst slacks) run on unequal candidates given in both orders, against the answer each case states |
| `tests/cases/faults/planted.tcl` | planted faults, one a line, applied to copies of cell sources; the checks must reject each |
| `unmet.tsv` | figures not yet met (a header only when all are) |

Build output goes to `build/<cell>/<step>/`, one folder per step.
