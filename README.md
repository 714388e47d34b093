# Omtile

A tiled, dual-rail logic-array macro for IHP SG13G2 (`$PDK_ROOT/ihp-sg13g2`), built from our own
leaf cells, for crypto blocks that must not leak data through supply current. The circuit is the
SDMLp cellular array of "DPA Resistant Logic Arrays for Security Applications". The leaves built
so far, each taken through every sign-off step on this machine: the PLB `omtile_plb` (one
differential pass-transistor 2:1 mux), the dual-rail input drivers `omtile_drvs` (select pairs:
both rails 1 in pre-discharge) and `omtile_drvd` (data and constant pairs: both rails 0 in
pre-discharge), and the edge/tap slice `omtile_edge` that ends a row; then the first mixed tile
of them. See docs/datasheet.md for the cells and docs/unmet.toml for what is not yet built or
met.

## Set-up and use (a fresh machine)

    make                  # the main job: rebuild every cell of the spec's cell table, run its whole
                          # sign-off, write docs/datasheet.md, print the list of unmet figures
    make CELL=omtile_plb  # the same for one cell of the table (no datasheet)
    make drc CELL=<name>  # one step, one cell (without CELL=: every cell)
    make list             # the cells of the table and the steps each gets
    make test             # all tests (what .ci/run calls)

Each creates its own Python 3.12 venv in `.venv` (pyenv's 3.12.1; `uv` installs
`klayout-pex==0.6.12`, `liberty-parser`, `networkx`, `dd` and `pytest`, pinned in the Makefile). The tools the tests call that Debian packages (KLayout,
ngspice, Icarus Verilog, patch, make, git) are installed by `.ci/run` with `apt-get` when they are
not on PATH (a tool already on PATH is used as it is). The machine must provide what Debian
does not: `$PDK_ROOT/ihp-sg13g2`, OpenROAD (`openroad` on PATH, for the pin-access gate),
`$PYTHON_EXE` (the Python with `klayout` for the kit's `run_drc.py` / `run_lvs.py`) and Python 3.12; `.ci/run` checks them and fails with a message
when one is missing. `.ci/run` runs `make test`, then prints each sign-off step's wall time (a
benchmark), the test count, and the list of unmet figures last.

Layer map: our own, read at run time from the kit's `sg13g2.lyp` by layer name (`omtile.tech`),
with rule values from the kit's DRC rule table by rule name. ihp-gdsfactory 2.0.1 is not used:
importing it takes about 18 s (jax, sax) and pulls gdsfactory 9.51 for nothing that
`klayout.db` does not already do here.

Extraction: klayout-pex 2.5D, mode CC. Magic 8.3.629 was not chosen: the kit notes measure its
same-layer sidewall coupling at twice klayout-pex's (and newer Magic's), with C lines in a
different order from run to run.

Readers of the views: the committed Liberty is read with `liberty-parser` (PyPI, pinned in the
Makefile's venv line), a maintained Liberty reader whose tree we walk to compare the committed
library with the regenerated one, interpolate the specify block and the chain report's
one-cell check, and evaluate `function`, and the kit's `sg13g2_stdcell` Liberty that the
compare step reads for its reference cell's rows (the library is parsed whole, the tree built
for that cell alone); OpenSTA itself reads every committed Liberty in the
`sta` gate (a warning fails it) and in the chain report; the
LEF is read with KLayout's LEF reader (`klayout.db`, LEFDEF reader options: pin shapes by pin
name, obstructions, the macro outline) and with OpenROAD's (`openroad -python`, odb, after the
kit's `sg13g2_tech.lef`: SITE, CLASS, SYMMETRY, DIRECTION, USE and the antenna areas, which
KLayout's reader does not keep). Both are what the flows that use the views read them with, so
a view they refuse or read differently fails here rather than in a user's flow; we keep only
our writers. A LEF the two readers disagree on (outline, pins) fails as well.

## Cells as data

A cell is a folder and a table, not a flow. `cells/<name>/` holds what is written for the cell:
its SPICE schematic `<name>.cdl` (written as SPICE, not derived from the layout), its Verilog
model `<name>.v`, its committed LEF `<name>.lef`, one Liberty per corner
`<name>_<corner>.lib` and, optionally, a description `<name>.md` that the datasheet quotes.
`[cells.<name>]` in spec/omtile.toml says the rest (read with `omtile.spec.cells()` and
`spec.cell(name)`): the generator module (`build(out)` draws the layout; it finds its own table
with `spec.generated_by(__name__)`), the ports in .SUBCKT order and their directions, the
dual-rail pairs and which of them the balance gate fails on, their images (`images`: the swaps of nets that map the schematic onto itself with a pair's rails exchanged), the protocol (`predischarge` levels,
`eval_codes`; the data inputs take every value, a dual-rail data pair its two complementary
values), the stated swing (`swing` names its table) or, for a cell with `check = "dc"`, its DC
tests (`dc = [{ inputs = { IN = 1 }, expect = { OUT = [0.0, 0.1] } }]`: input levels and output
ranges in fractions of VDD, at every corner), its Liberty `functions` and its arcs (`arcs`: the related pin and
the output, an optional `partner` driven complementary to it (a select pair), the levels of the
other inputs held during the arc (`hold`), the Liberty `when` and the timing sense), and the levels
held while each input's capacitance is measured (`pin_cap_hold`).

`python -m omtile.flow all` (what `make` runs) runs every step on every cell of the table
(`[flow] cell_jobs` cells side by side, each cell's steps in order; at most `ngspice_jobs`
ngspice runs at once in the process, 0 meaning one per core), then the tile steps that span
several cells (`mixed`, `energy`; results in `build/results/tile/`), then writes the datasheet (a section per cell and a summary table: cell,
area, gates passed, delays, C per rail). `--cell <name>` (`make CELL=<name>`) runs one cell.
Each cell's steps work in `build/cells/<cell>/` and write `build/results/<cell>/<step>.json`. A
step that the cell's table gives nothing to check (no arcs: char, xcheck and sta; no pairs:
balance; no `chain` path: chain; compare only for the cell that `[compare]` names) writes the
verdict `n/a` with its reason; the chain report writes `report` when it ran (its figures never
fail CI; it fails, verdict `error`, only when it cannot run); every
other step passes, fails or errors. Adding a cell: its folder, its generator module and its table
entry; `make list` shows it, and `make CELL=<name>` signs it off. A test adds a second entry to a
copy of the spec (the `OMTILE_SPEC` variable points the flow at another spec file) and checks
that the flow lists it; the DC test path runs on a made-up inverter written as SPICE
(tests/cases/dc).

## Mapping flow (R3)

    make map EXPR='(X1 | X2) & !X3' ORDER=X1,X2,X3 OUT=build/map/doc   # or PLA=file [ORDER=...]
    make map-bench                                                       # the benchmark (printed, not gated)

`python -m omtile.mapping` (same options: `--expr --pla --order --out --name`; a Python API in
`omtile.mapping`) turns a Boolean expression (variables, `~ ! & | ^`, parentheses, `?:`, 0/1)
or an espresso PLA and a variable order into a ROBDD by cofactoring with complement edges
(a networkx graph), its MSBT and placement, and writes `<name>.json`, the via map
`<name>.vias`, the bit-stream `<name>.bits` and the structural Verilog `<name>.v` into OUT, each
file whole or not at all. Before writing it checks the ROBDD against `dd` (CUDD) as an
independent oracle (node counts with and without complement edges, node by node, all 2^n
vectors), the placement over the placed graph, and the array function in Icarus through the PLB
protocol on all 2^n vectors: the emitted netlist and the netlists that independent readers
(`omtile.mapping.readers`) make of the via map and of the bit-stream. The array's logical
architecture (configuration points of a PLB, global pairs, drivers, size limits) is the spec's
`[array]` table; formats and the points are in the datasheet's mapping section. The emitted
netlists instantiate the driver cells named in spec `[drivers]` (omtile_drvs, omtile_drvd) with
the phase input EV (0 pre-discharge, 1 evaluation), ports in the drawn array's order; the Icarus
check compiles the cells' own models (cells/<name>/<name>.v), functionally (no specify delays). Cases: tests/cases/mapping/cases.toml (DES S-box 8 from
tests/fixtures/des_sbox8.pla); tests: tests/test_mapping.py. Flow-level planted patches (a wrong
merge in the reducer, a flipped bit-stream bit, a deleted via) are listed in
tests/faults/flow.toml and run by tests/test_mapping_faults.py, each on a copy with
`patch -p1 -F0`; their inputs are the committed parity-5 files of tests/cases/mapping/golden/,
which a test keeps equal to what the flow emits.

## Reference builds (R5)

    make reference                 # every function of spec [reference] (parity5, parity8), side by side
    make reference FUNC=parity5    # one

`python -m omtile.reference [--func ID] [--build DIR]` writes each function as a Verilog assign
from the mapping flow's parse of the same expression, then runs OpenROAD-flow-scripts
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...`, platform ihp-sg13g2 with the kit's LEFs, typ
Liberty and GDS, OR_SEED fixed, TMPDIR=/tmp) in build/reference/<id>/. It reports cell count and
cell area (synthesised and routed, fill and decap cells not counted), core and die area and the
worst input-to-output delay at typ and slow (bench input slew and load) in
build/results/reference.json, and fails when a figure disagrees with its independent route (the
kit LEF's SIZE lines over the netlists' and the DEF's instances, DEF rows and die, OpenSTA re-run
on the routed Verilog) or when Icarus finds the written, synthesised or routed netlist unequal to
the expression on any of the 2^n vectors. Both builds take about a minute together on 8 cores.
`--measure-only` reads the figures again from the runs already there. Tests: tests/test_reference.py.

## Via-programmed array macros (R4)

    make arrays                    # every function of spec [reference] (parity5, parity8) as a macro, with its views
    make arrays FUNC=parity5       # one
    make array EXPR='a ^ b ^ c ^ d ^ e' ORDER=a,b,c,d,e NAME=parity5 [OUT=dir] [VIAS=file] [SIM=1] [LIB=1]

`make arrays` (`python -m omtile.arrays.report [--func ID] [--build DIR]`, also run by `make`)
runs the array command with SIM and LIB on each function of spec [reference] into
build/arrays/<id>/ and writes build/results/arrays.json, which the datasheet's section of the
array macros reads beside the reference builds (area, delay ratio, re-simulation, energy, balance,
Liberty figures, each step's wall time). The test session runs it once
(build/test-arrays, tests/conftest.py) and .ci/run prints each array's step times.

`python -m omtile.arrays.via_array` maps the function, draws the array from the via map out of
the leaf cells (PLB tiles at pitch, the edge cell at both row ends, one input driver per global
pair a row uses, Metal3 tracks, Metal2 risers, Metal4 links and column lines, a Via2/Via3 pair
per configuration point), writes a structural SPICE netlist from the mapping's placement (the
leaves' `.cdl` by position) and runs the kit's DRC (--no_density) and LVS against it; `SIM=1`
adds klayout-pex and ngspice through the protocol against Icarus on the emitted Verilog on every
input vector: a measuring pass at slow, the phases derived from it, a checking pass at typ and
slow at those phases, with the evaluation delay, time to swing, pre-discharge time, charge per
phase (NED, NSD) and the output pairs' O/Obar capacitance reported
(`omtile.arrays.array_sim`, spec `[array_sim]`); `LIB=1` writes the macro's Liberty per corner into
`OUT/liberty` (EV as the clock, EV -> output arcs, setup and hold of each input, pin capacitance,
characterised on the extraction; a separate bench re-simulates one arc; OpenSTA reads and times it:
`omtile.arrays.macro_lib`, spec `[macro_liberty]`, tests/test_macro_liberty.py). Numbers: spec `[array_layout]`; the routing
choice, its limits (no via site for Inp_1 from the right: maps with more than one column are
refused; each row carries only its own global pairs) and the results: docs/array.md. Tests:
tests/test_via_array.py; the deleted-via fault of the drawn array: tests/faults/flow.toml
(kind = "array"). Once DRC and LVS pass, the run writes the macro's LEF block view
(`OUT/<name>_array.lef`, `omtile.arrays.macro_lef`: CLASS BLOCK, pins from the top's pin shapes,
OBS from the remaining metal), checks it against a second write and the drawn metal, and runs
OpenROAD's pin access, global and detailed route on each signal pin and on all of them
(`omtile.signoff.pinaccess.check_block`, spec `[macro_views]`); tests/test_macro_lef.py.

## Steps (one module and one Makefile target each; each runs on every cell, or on CELL=)

| target | module | what |
|---|---|---|
| `make gds` | the cell's generator (`omtile.cells.plb`) | the layout from spec/omtile.toml and the kit's rules; area from its prBoundary |
| `make drc` | `omtile.signoff.drc` | kit `run_drc.py --no_density` on the cell and a 4x4 abutted array; the result names each rule and its count |
| `make lvs` | `omtile.signoff.lvs` | kit `run_lvs.py` against cells/<cell>/<cell>.cdl, and a 4x4 array against a reference that instantiates the cell by position; the result lists the cross-reference's unmatched nets and devices (with W and L) |
| `make pinaccess` | `omtile.signoff.pinaccess` | OpenROAD reaches every signal pin: one run a pin (kit sg13g2_tech.lef, the cell's own site, pin_access + global_route + detailed_route on Metal1-Metal3), zero violations |
| `make pex` | `omtile.signoff.pex` | klayout-pex 2.5D |
| `make sim` | `omtile.signoff.sim`, `.logic` | ngspice on the extracted cell at typ and slow over the protocol of its table (for the PLB the 8 valid evaluation codes, each after a pre-discharge), against the Verilog model in Icarus; the stated swing; or the DC tests of a `check = "dc"` cell |
| `make char` | `omtile.signoff.sim` | Liberty data (delay, transition, energy, pin capacitance, leakage) for the arcs of the cell's table; fails when a pin capacitance is negative or a delay falls with load at any slew |
| `make views` | `omtile.signoff.views` | regenerated LEF and Liberty equal the committed ones (LEF: SITE omtile_site, one track_grid wide and pitch_y tall; each row cell pitch_y tall and a multiple of track_grid wide, its SIZE its prBoundary); Verilog specify from the Liberty |
| `make sta` | `omtile.signoff.sta` | OpenSTA reads each committed Liberty beside the kit's sg13g2_stdcell Liberty of its corner without a warning or error, and finds a path on every arc of the cell table (gate) |
| `make xcheck` | `omtile.signoff.xcheck` | each Liberty entry type rebuilt by separate benches that drive what the cell's table gives (its pins, arcs, evaluation codes, pin_cap_hold), each level checked against the table's functions first; one arc re-simulated |
| `make xor` | `omtile.signoff.xor` | KLayout XOR of Activ, GatPoly, Metal1 against every kit standard cell |
| `make balance` | `omtile.signoff.balance` | extracted C of each dual-rail pair of the cell's table; each image of the table (`images`: a swap of nets under which the schematic maps onto itself with a pair's rails exchanged) checked against the .cdl device by device (the devices it names in `except` must each break it); then each coupling C(x, y) against C(swap(x), swap(y)) under each image at `coupling_image_rel`, internal nets named by the LVS cross-reference of a kpex run with the schematic (paired net by net with the pex step's netlist); a miss on a gated pair fails CI (under the image of a `balance_gated` pair, a coupling that touches one of its rails: for the PLB O/Obar), any other miss and a coupling to a net with no name are listed (a coupling with no name fails on a gated rail); the swap of every pair at once is reported, not judged; totals and couplings rebuilt by one ngspice run on the extracted capacitors |
| `make compare` | `omtile.signoff.compare` | the cell that `[compare]` names (the PLB) beside sg13g2_mux2_1: figures not held to limits; each cross-checked by an independent route, and that cross-check is a gate |
| `make chain` | `omtile.signoff.chain` | for each cell whose table has a `chain` path: chains of 1, 2, 4, 8 cells in series (kit sg13g2_buf_1 or ideal source, typ and slow), ngspice on the extracted netlist beside OpenSTA on the committed Liberty; chains past the spec's chain_sta_rel are rows of the list of unmet figures. A report, not a gate: its figures never fail CI (verdict `report`); it fails only when it cannot run (a tool, file or figure missing, an OpenSTA warning, a crash) |
| `make mixed` | `omtile.arrays.mixed` | tile step (whole table only): the mixed tile of spec `[mixed_tile]` (edge cells at both row ends, a driver where the row's inputs enter, PLBs, odd rows mirrored) from each cell's gds-step GDS: kit DRC (`--no_density`) zero errors and kit LVS against a netlist that instantiates the cells by position (written from the placement and the cells' schematics) |
| `make energy` | `omtile.signoff.energy` | tile step (whole table only), on the extracted PLB and drivers at the corners of spec `[energy]`: each driver's charge from VDD over its four (previous X, X) histories at its stated load, with NED/NSD and the cost of an X edge (report); the edge order of the two drivers on one EV ramp (gate: margin >= `[drivers] edge_margin_min_ps` at every corner); the PLB driven by the drivers over all 64 (previous, current) evaluation codes, in the drivers' own order and with the select driver's EV delayed (`energy.broken_select_delay_ps`): per-cycle and per-phase energy, NED and NSD (report; per-cycle NED above `energy.ned_goal` is a row of the list of unmet figures). Every energy and crossing time is rebuilt from a waveform dump in Python and must agree with its .meas figure (gate). `python -m omtile.signoff.energy --schematic-drivers` runs it with the drivers' schematics |
| `make list` | `omtile.flow` | the cells of the table, their generator, check and steps |
| `make update-views` | `omtile.flow` | copy regenerated LEF/Liberty/specify into cells/ (then commit) |
| `make regen-views` | `omtile.flow`, tools/remake_view_faults.py | after a layout or characterisation change: gds, lvs, pex, char into build/regen, update-views, remake the two view fault patches and check that they apply with `patch -F0` (then commit) |
| `make unmet` | `omtile.unmet` | print the list of unmet figures |

The fixed damage list runs on every cell: tests/faults/table.toml holds one entry per damage of
the mission's list (spacing cut below the rule; the only contact of a node removed; two inputs of
an asymmetric cell swapped or an inner node cut; a LEF pin moved off its shape; a Liberty delay
halved; a W or L just past the LVS tolerance; two ports swapped in the subcircuit line; and the
PLB's planted stub on one output rail and S/Inp_0 swap), and under each entry one table per cell
of the spec: the patch that plants it in that cell (tests/faults/<cell>/*.patch, whose first lines
say that it is a deliberate test bug) with the text the gate's result must hold, or why the
damage does not fit that cell. tests/test_faults.py applies each patch to a copy of the tree with
`patch -p1 -F0` (no fuzz), runs the named steps on the copy and requires the gate to fail with a
result that names the cause: the DRC rule and its count, the LVS cross-reference's unmatched
device with its class, W and L (read from the .lvsdb with `klayout.db.LayoutVsSchematic`) or the
mismatched port, the LEF pin, the Liberty arc (pin, related pin, table), the unbalanced pair with
both C values and the mismatch, the logic step (with its inputs) and pin. The same text must be
absent from the clean run's result of the gate; each patch must apply to the clean tree with
`-F0`; a spec cell without an entry fails the table test.

When a patched file changes (a generator redrawn), remake its patches so they apply with `-F0`
again: `python tools/remake_fault.py tests/faults/<cell>/<name>.patch` finds each damaged line
again in the current file, makes the same change and writes the diff with fresh context; for a new
one-line damage, `python tools/remake_fault.py <patch> --file <path> --old '<text>' --new
'<text>'` writes it from that edit (keeping the patch's header). Both check the result with
`patch --dry-run -F0`. The LEF and Liberty patches are remade from the committed views by
`python tools/remake_view_faults.py [CELL]` after `make update-views` (`make regen-views`
runs both).
