# The via-programmed array (arrays.via_array, `make array`)

`make array EXPR='...' ORDER=a,b,... NAME=f [OUT=dir] [VIAS=file]` maps the function (the mapping
flow, into `OUT/map`), draws the array from the via map (`OUT/map/<name>.vias`, or `VIAS`) out of
the signed-off leaves (`omtile_plb`, `omtile_drvs`, `omtile_drvd`, `omtile_edge`, each built by
its own generator), writes a structural SPICE netlist of the array from the mapping's placement
held in memory (the leaves' `.cdl` subcircuits instantiated by position; never from the via map
it was given, never from the layout), and runs the kit's `run_drc.py --no_density` and
`run_lvs.py` on it (`signoff.drc`, `signoff.lvs`). Result: `OUT/<name>_array.json`; exit 0 when
both pass, 1 when one fails (one line naming the rule or the nets LVS could not match), 2 when it
cannot run. Every number of the drawing is in spec `[array_layout]` (and `[template]`); rule
values come from the kit's rule table.

The logical architecture is the mapping's (spec `[array]`, "DPA Resistant Logic Arrays for
Security Applications", sections 2.3, 2.4 and 3.8): per PLB 19 configuration points; select
pairs and constants along each row; Inp_0 from the PLB below; each column's output pair read at
the top edge.

## Rows

Mapping row r (row 0 at the top) is layout row R - 1 - r (from the bottom); odd layout rows are
mirrored in y and share rails and NWell with their neighbour. A row is, left to right: the edge
cell, the row's input drivers, the PLB columns at pitch_x = 4.32 um, the edge cell mirrored in x.
PLB column 0 is at one x in every row, so rows with fewer drivers start further right (ragged
left end). Every position of the mapped region holds a PLB.

## Tracks, risers, vias (one row is pitch_y = 3.36 um)

| layer | direction | what | where |
|---|---|---|---|
| Metal2 | vertical | one riser per PLB input pin (A, Abar, B, Bbar, S, Sbar), Via1 onto the pin's Metal1 | Metal2 tracks 1, 8 (A, Abar), 3, 6 (S, Sbar), 4, 5 (B, Bbar) of 0.48 um from the tile's left edge; from track 1 to track 7 of the row |
| Metal3 | horizontal | 7 tracks at 0.42 um (the kit's Metal3 pitch), k * 0.42 from the row's lower edge, k = 1..7 | below link: tracks 2, 1 (O, Obar of the PLB below); the PLB's own O, Obar: tracks 4, 5 of its frame (Via2 on its Metal2 pin); the row's global pairs: the other tracks, true and complement adjacent |
| Metal4 | vertical | each PLB's O, Obar up to the below link of the PLB above | on the O, Obar Metal2 tracks (2, 7) |
| Metal4 | vertical | each column's output pair, to the array's top edge (labels `<out>`, `<out>_bar`) | tracks 3, 6 |

A configuration point is a pair of vias: Via2 at the crossing of the pin's riser and the source
track (S_in{k}, S_c, S_cx: a select pair; A_c, A_cx, B_c: the constant data pair; A_d, A_dx, B_d:
the below link), straight (true riser to true track) or crossed; O_o / O_ox is a Via3 at the
crossing of the PLB's out track and the column line. Risers, out tracks, below links and column
lines are drawn in every PLB whether used or not; the vias, the row's drivers and its global
tracks follow the map. Each global pair runs from its driver's Y pin (Ybar's track starts at the
same x) to the last column: true and complement on adjacent Metal3 tracks of equal length (R1).
The driver's Y/Ybar Metal2 pin is lengthened to the track where the track lies beyond it.

Why 7 tracks, not 8: a Metal2 riser holding a Via2 on a track at the row edge (k = 0 or 8) would
end 0.145 um (V2 half size + Vn.c1) beyond it, and the riser of the same pin in the mirrored
neighbour row mirrors it: their ends would be closer than Mn.b = 0.21 um. With k = 1..7 the riser
ends 0.275 um from the row edge.

## The routing choice and its limits (stated simplifications)

- All global pairs cannot run along every row. max_inputs = 8 input pairs plus the constant
  select and the constant data pair are 10 pairs, 20 tracks: 8.4 um of Metal3 at 0.42 um, 2.5
  row heights. A row has 7 Metal3 tracks, of which the PLB's own outputs take 2 and the below
  link 2 (in every row but the bottom one). Metal5 at the same 0.42 um pitch would add 8 tracks
  per row (20 needed, 7 + 8 = 15 with no local wiring at all), and a via stack from Metal5 down to
  a riser needs a Metal3 pad that a local Metal3 track on the same height would touch.
  **Chosen: each row carries only the global pairs its own PLBs use, with its own driver for each
  at its left end** (select driver `omtile_drvs` for an input pair and the constant select pair,
  data driver `omtile_drvd` for the constant data pair: spec `[array] drivers`). A row with the
  below link has room for one pair, the bottom row for two; a map needing more is refused with
  the row named. The parity arrays need one select pair a row and the constant data pair in the
  bottom row.
- An input used by several rows has one driver in each. The array's pins are joined inside it,
  in a **pin column** at its left edge (spec `[array_layout] pin_layer`, `phase_pin`): one
  full-height Metal2 line per pin at the template's m2_pitch, left to right each input the map
  uses (in the variable order), `EV`, `VDD`, `VSS`; each line is its own pin shape and label.
  Each driver's X and EV reach it through a Via1 on the driver's Metal1 pin, a Metal2 strip in a
  column of the driver that is free from rail to rail (found from the driver's own layout, at
  least Mn.d in area), a Via2 and a free Metal3 track of the row (the row's global pairs keep
  theirs; over the drivers the below link and the out tracks are free), the track nearest the
  pin first; one track carries the row's EV past all its drivers. A constant pair's driver has
  its X tied on Metal2 to the rail of its constant inside the driver (constant 1: VDD, 0: VSS).
  Each row's Metal1 rails run left to the VDD and VSS lines with a Via1 on each, so the lines
  strap every row's supplies: the array has one VDD and one VSS. The reference netlist names the
  same ports (the inputs, `EV`, the outputs, `VDD`, `VSS`); `via_array.top_ports` gives them by
  role to the benches. A driver's load is its row: at most spec `[drivers] load_plbs` = 8 PLB
  columns, the load it is sized for; a wider array is refused.
- **B_r (Inp_1 from the PLB on the right) has no via site**: its source (the right neighbour's
  O/Obar, Metal2 at 0.96 / 3.36 um of the next tile) would need a Metal3 span longer than the
  tile pitch for Obar, which the row's 7 tracks cannot hold beside the rest. A map that sets B_r
  (any map with more than one MSBT vertex, i.e. more than one column in use by a 1-edge) is
  refused with the PLB and point named. Not built.
- The drivers dominate the area: a select driver is 7.68 um and a data driver 11.04 um wide,
  against 4.32 um a PLB column.

## Sizes

| array | rows x columns | drivers | size (um) | area (um2) |
|---|---|---|---|---|
| parity5 | 5 x 1 | 5 select, 1 data | 28.80 x 16.80 | 483.8 |
| parity8 | 8 x 1 | 8 select, 1 data | 30.24 x 26.88 | 812.9 |

Width: the pin column (one line per input, EV, VDD, VSS at 0.48 um: 3.84 um for parity5, 5.28
um for parity8) + edge 0.96 + data driver 11.04 + select driver 7.68 + PLB 4.32 + edge 0.96 (the
bottom row; the other rows start 11.04 um further right). Both pass the kit's DRC with zero
violations and the kit's LVS against the netlist written from the mapping
(tests/test_via_array.py; sizes from `make array` at the commit that added the pin column).

## Re-simulation with parasitics (`make array ... SIM=1`, arrays.array_sim)

klayout-pex 0.6.12 (2.5D, mode CC, one thread) extracts the drawn array with the reference
netlist (its own LVS must match); ngspice (one thread a run) runs the extracted netlist through
the PLB protocol: per cycle a pre-discharge phase (EV = 0 on every driver; the inputs take the
cycle's vector at its start) then an evaluation phase (EV = 1), the bench load (5 fF) on each
output rail. The rails are sampled `sample_steps_before_end` (2) x `[array_sim] step_ps` before
each phase ends, digitised against `[swing]` (high >= 0.9 VDD, low <= 0.1 VDD) and compared with
Icarus on the mapping's emitted Verilog (the driver cells' and the PLB's own Verilog models,
functional) for the same vector and phase.

**Vectors.** Every one of the 2^n (32, 256), in the order `random.Random(seed).shuffle` gives
(`seed` = 1), so that successive cycles have varied histories. Each pass cuts the order into
`chunks` = 4 contiguous decks per corner, run `jobs` = 4 side by side (`signoff.sim.parallel`);
each deck starts with one dummy cycle on the vector that precedes its first one in the order
(the last vector for the first deck), so every measured vector follows the same vector as it
would in one long run. The dummy cycle is not judged.

**Measured per vector** (ngspice `.meas` on the waveform, from EV crossing `delay_th` x VDD):
the evaluation delay (EV rising to the rail that Icarus says rises crossing 0.5 VDD), the time
to swing (to that rail crossing 0.9 VDD), the pre-discharge time (EV falling to the rail that
rose in the previous cycle falling below 0.1 VDD), and the charge drawn from the VDD source in
each phase (`.meas INTEG` of its current; energy = VDD x charge). A crossing that ngspice does
not find, or finds only after the phase has ended, is a failure of that vector, never a figure.

**How the phases are derived: two passes.**
1. Measuring pass, at `derive_corner` = slow only, with long phases (`measure_pre_ns` = 4,
   `measure_ev_ns` = 12) on every vector.
2. Phases: evaluation = the worst time to swing x (1 + `margin`) + the EV ramp's time to
   0.5 VDD + the sample offset, pre-discharge = the worst pre-discharge time x (1 + `margin`) +
   the EV ramp's time to fall to 0.5 VDD + the sample offset, each rounded up to a multiple of
   `phase_grid_ns` = 0.5 ns; `margin` = 0.2. A vector without a figure in the measuring pass
   leaves no phase derived: the checking pass does not run and the result fails.
3. Checking pass, at typ and slow, at the derived phases, on every vector: the agreement with
   Icarus (the acceptance line), the per-corner figures and the energy come from this pass.
One pass at fixed long phases would not check the array at the phases it is said to need; the
measuring pass costs 37-38 % of the simulation time (below).

**Time step.** `[array_sim] step_ps` = 100 ps (the maximum time step; the cells' benches use
bench `step_ps` = 1 ps). tests/test_via_array.py (`test_array_step_agrees_with_1ps`) runs one
vector of the extracted parity5 at slow after its dummy cycle at 1 ps and at 100 ps and holds
its evaluation delay, time to swing and pre-discharge time to limits `resim_rel` / `resim_abs_ps`
(5 % or 2 ps, the larger) and its charge per phase to `resim_rel`. Measured the same way on the first three vectors of the
order after a dummy, at slow, phases 1.5 / 5 ns (parity5) and 2 / 10 ns (parity8, the phases
derived at a 50 ps step), four runs side by side:

| array | step ps | evaluation delay ps | time to swing ps | pre-discharge ps | ngspice s |
|---|---|---|---|---|---|
| parity5 | 1 | 2137.2 / 2280.3 / 2326.6 | 3547.4 / 3711.1 / 3792.7 | 804.0 / 794.7 / 832.5 | 71.1 |
| parity5 | 100 | 2139.1 / 2280.5 / 2328.1 | 3551.9 / 3713.9 / 3795.9 | 805.2 / 799.0 / 842.6 | 2.7 |
| parity8 | 1 | 4482.8 / 4670.1 / 4278.0 | 7733.1 / 8020.0 / 7323.3 | 1401.5 / 1410.2 / 1464.5 | 172.1 |
| parity8 | 100 | 4481.9 / 4668.8 / 4278.8 | 7731.7 / 8018.0 / 7323.6 | 1413.8 / 1417.3 / 1475.3 | 8.5 |

The charges move more with the step than the times: parity8 at typ, charge per evaluation
phase of the three vectors 145.7 / 151.4 / 146.1 fC at 1 ps, 143.1 / 148.4 / 143.3 fC at
100 ps (-1.8 to -2.0 %), 151.4 / 157.1 / 152.0 fC at 50 ps (+3.8 to +4.1 %); per pre-discharge
phase 175.8 / 167.3 / 187.9 fC at 1 ps, 176.5 / 166.9 / 184.1 fC at 100 ps. The error does not
shrink steadily with the step (the cause was not established); it is inside `resim_rel` and
close to the same for every vector (NED and NSD are ratios of the vectors' figures). A charge
integrator in the circuit (a current-controlled source driving a capacitor) came within 0.3 %
(evaluation) and 1 % (pre-discharge) of the 1 ps figures at 100 ps; it is not used here (the
figures are `.meas INTEG`).

**O/Obar balance.** The extracted total capacitance of each output pair's two nets (klayout-pex,
per net) is judged against `[array_sim] balance_rel` = 0.01, the leaves' limit (`[limits]
balance_rel`): |C(O) - C(Obar)| / the larger. A miss does not fail the run: it is listed with
both figures in the result (`sim.balance.misses`) and in the command's summary line.

### Figures

Run: the test session's arrays run, `python -m omtile.arrays.report --build build/test-arrays`
(what `make arrays` runs: `via_array --sim --liberty` on each function of spec [reference]), at
commit 434f0de (the drawing with the pin column), 2026-12-17 21:27 (parity5) and 21:39 UTC
(parity8), alone on the 8-core machine apart from the pytest process that started it (array_sim
jobs = 8); tables written by `tools/array_sim_report.py` from the two results. "vector v after
u": the cycle of vector v (its inputs in the order given, the first input the most significant
bit) that follows vector u. Both arrays agree with Icarus on every vector in both phases at typ
and slow at the derived phases. The sampled rails: the lowest rail Icarus gives high at the end
of evaluation, the highest rail it gives low at the end of either phase. The whole-run column of
the last table includes the LEF, pin access and the Liberty (parity5 162 s, parity8 401 s).

| array | corner | pass | phases pre / ev (ns) | agree | evaluation delay worst (vector) / least (vector), ps | time to swing worst / least, ps | pre-discharge worst / least, ps | lowest high rail, V | highest low rail, V |
|---|---|---|---|---|---|---|---|---|---|
| parity5 | slow | measure | 4 / 12 | 32 of 32 | 2200 (vector 14 after 23) / 2064 (vector 7 after 4) | 3669 / 3437 | 867 / 756 | 1.080 | 0.000 |
| parity5 | slow | check | 1.5 / 5 | 32 of 32 | 2200 (vector 14 after 23) / 2064 (vector 7 after 4) | 3669 / 3437 | 862 / 753 | 1.050 | 0.006 |
| parity5 | typ | check | 1.5 / 5 | 32 of 32 | 1278 (vector 14 after 23) / 1202 (vector 7 after 4) | 2258 / 2119 | 543 / 455 | 1.199 | 0.001 |
| parity8 | slow | measure | 4 / 12 | 256 of 256 | 4646 (vector 254 after 233) / 4165 (vector 7 after 228) | 7990 / 7141 | 1492 / 1357 | 1.063 | 0.004 |
| parity8 | slow | check | 2.5 / 10 | 256 of 256 | 4646 (vector 254 after 233) / 4165 (vector 7 after 228) | 7990 / 7141 | 1483 / 1349 | 1.035 | 0.009 |
| parity8 | typ | check | 2.5 / 10 | 256 of 256 | 2678 (vector 254 after 233) / 2391 (vector 7 after 228) | 4923 / 4389 | 915 / 827 | 1.197 | 0.001 |

| array | corner | phase | E min (vector) fJ | E max (vector) fJ | mean fJ | NED | NSD |
|---|---|---|---|---|---|---|---|
| parity5 | slow | cycle | 188.0 (vector 25 after 24) | 208.3 (vector 2 after 31) | 197.1 | 9.7 % | 2.74 % |
| parity5 | slow | eval | 83.6 (vector 25 after 24) | 90.2 (vector 29 after 21) | 86.2 | 7.3 % | 1.83 % |
| parity5 | slow | pre | 103.0 (vector 27 after 25) | 121.2 (vector 2 after 31) | 110.9 | 15.0 % | 4.37 % |
| parity5 | typ | cycle | 238.6 (vector 15 after 14) | 262.8 (vector 2 after 31) | 249.1 | 9.2 % | 3.02 % |
| parity5 | typ | eval | 104.9 (vector 7 after 4) | 113.7 (vector 17 after 26) | 109.0 | 7.7 % | 1.82 % |
| parity5 | typ | pre | 130.2 (vector 5 after 1) | 153.4 (vector 2 after 31) | 140.1 | 15.1 % | 4.53 % |
| parity8 | slow | cycle | 277.8 (vector 21 after 20) | 310.6 (vector 28 after 227) | 294.6 | 10.6 % | 1.90 % |
| parity8 | slow | eval | 122.9 (vector 31 after 34) | 132.1 (vector 254 after 233) | 126.5 | 7.0 % | 1.18 % |
| parity8 | slow | pre | 153.7 (vector 21 after 20) | 184.6 (vector 28 after 227) | 168.1 | 16.7 % | 3.15 % |
| parity8 | typ | cycle | 355.9 (vector 215 after 199) | 398.4 (vector 56 after 231) | 373.6 | 10.7 % | 2.04 % |
| parity8 | typ | eval | 151.9 (vector 7 after 228) | 168.8 (vector 253 after 131) | 161.2 | 10.0 % | 1.82 % |
| parity8 | typ | pre | 195.0 (vector 215 after 199) | 233.8 (vector 28 after 227) | 212.4 | 16.6 % | 3.23 % |

| array | pair | C(O) / C(Obar) fF | mismatch | limit | listed |
|---|---|---|---|---|---|
| parity5 | parity5/parity5_bar | 2.769 / 2.879 | 3.81 % | 1 % | yes |
| parity8 | parity8/parity8_bar | 4.265 / 4.162 | 2.40 % | 1 % | yes |

| array | draw + DRC + LVS s | extraction s | Icarus s | measuring pass s | checking pass s | whole run s |
|---|---|---|---|---|---|---|
| parity5 | 210 | 82 | 0.1 | 8 | 6 | 305 |
| parity8 | 457 | 150 | 0.2 | 85 | 71 | 763 |

Against the reference builds (make reference, typ worst path 357.4 ps for parity5 and 386 ps
for parity8): the worst evaluation delay at typ is 3.6 x (parity5) and 6.9 x (parity8) the
reference's, against issue 8's goal of at most 3 x (spec [array_sim] delay_ratio_goal): rows
R5-delay-ratio-parity5 and R5-delay-ratio-parity8 of the list of unmet figures.

Earlier runs of the same commands, before the pin column (commit b6cea40, `make array ... SIM=1`
at 4 ngspice runs at once on a machine shared with other work): parity5 100 s, parity8 338 s;
at slow the worst evaluation delay 2224 / 4853 ps and phases 1.5 / 5 and 2.5 / 10.5 ns.

**The extraction is not repeatable, and the figures move with it.** klayout-pex 0.6.12 (2.5D,
mode CC, one thread) on the same parity5 geometry (the GDS of one run, or two drawings that
KLayout's LayoutDiff finds equal) wrote 480, 481, 487, 487, 497, 497, 498 and 498 coupling
capacitors in eight runs (total C 83.82 to 83.96 fF where summed), with the same total on the
output nets each time (the balance figures do not move); a fixed PYTHONHASHSEED does not make
it repeat. The same commands at commit 8a84469 (an earlier extraction) gave, at slow in the
checking pass: parity5 worst evaluation delay 2352 ps (vector 15 after 14), worst time to swing
3856 ps, phases 1.5 / 5 ns; parity8 4673 ps (vector 254 after 233), 8022 ps, phases 2.5 / 10 ns
(at b6cea40: 4853 ps, 8215 ps, 2.5 / 10.5 ns); NED per cycle at typ 8.6 % (parity5) and 10.7 %
(parity8) against 11.0 % and 8.2 % at b6cea40. So a figure of these tables holds to a few percent
(5.6 % on parity5's worst evaluation delay), and a derived phase can move by one grid step
between runs; the checking pass runs at the phases derived from the same extraction.

Where the time goes (the run above): the extraction (one klayout-pex thread) takes 82 s of
parity5's re-simulation and 150 s of parity8's; the two passes of parity8 take 156 s. The time to swing grows with the chain: the
evaluation runs down a ladder of pass gates (a PLB's Inp_0 from the PLB below) whose every node
carries its O pin, its out track, the Metal4 link and the below link of the PLB above, 2.8 fF on
parity5's output net and 4.2 fF on parity8's (klayout-pex, per net total), plus the 5 fF load.
The pre-discharge phase draws more charge than the evaluation phase and spreads more (NED 15-16 %
against 7-11 %); at its start EV falls and the inputs take the new vector, and which of these
sets the spread was not separated.

## The LEF block view and its pin access (arrays.macro_lef, `make array`)

Once DRC and LVS pass, `make array` writes `OUT/<name>_array.lef` (arrays.macro_lef.write),
checks it and runs the pin-access gate on the macro's signal pins (arrays.macro_lef.signoff:
result under `macro` in `OUT/<name>_array.json`, OpenROAD runs in `OUT/pinaccess/<pin>/`).
A failure is a cause of the run (exit 1); a LEF that cannot be written or read fails it too.

What the LEF holds (`python -m omtile.arrays.macro_lef lef|check --gds G --ports OUT/<name>_array.json`):

- MACRO `<name>_array`, CLASS BLOCK, ORIGIN 0 0, FOREIGN at 0 0, SYMMETRY X Y, no SITE.
- SIZE: the top cell's own prBoundary when it draws one; else (the array today draws none of
  its own) the box from the origin, the drawing's lower-left corner (the pin column, drawn in
  the top cell, starts at x = 0; the bottom row at y = 0), to the far corner of the placed cells'
  prBoundary shapes: parity5 28.80 x 16.80 um, the layout's own width and height. A cell's
  prBoundary below the origin or anything left of it stops the writer. The Metal1 rails, centred
  on the row edges, hang 0.26 um over the top and bottom edge; they are written where they are
  drawn, as the kit's own cells do.
- PINs: the top cell's own `<Metal>.pin` shapes under its own `<Metal>.text` labels (the leaves'
  pin shapes are not the macro's pins). Every label must be a port of `via_array.top_ports` and
  every port must have a shape. DIRECTION / USE by role: input and constant tie port INPUT SIGNAL;
  the phase EV INPUT with USE spec `[macro_views] phase_use` = CLOCK; output OUTPUT SIGNAL;
  VDD / VSS INOUT POWER / GROUND. ANTENNAGATEAREA / ANTENNADIFFAREA of each signal pin come from
  the cells' helper (signoff.views.antenna_areas), traced on the array's layout, limited to the
  signal labels (the supply labels may name rails joined only through the substrate).
- OBS: per metal layer, the merged drawn metal of the whole hierarchy minus the pin shapes, as
  rectangles (not a covering): the router keeps the free tracks between the lines.

USE CLOCK for EV: OpenROAD 26Q2 reads it without a message, and its router routes the net tied to
an EV pin like any other signal net (the all-pins run of parity5 routes every net, EV's among
them, to 0 violations); a clock is what EV is to the array (one phase for every driver).

The LEF check (arrays.macro_lef.check): the LEF equals a second write from the same GDS
(comments dropped); each PIN RECT lies inside the drawn metal of its layer, on a shape that
carries the pin's own label; every port has a PIN with its role's DIRECTION and USE, and no PIN
is something else. OpenROAD's reader (odb.read_lef after the kit's tech LEF) and KLayout's LEF
reader both read it (signoff.views.parse_lef: any ERROR or WARNING fails).

The pin-access gate (signoff.pinaccess.check_block): per signal pin one OpenROAD run and one run
with all of them, each tied to a top-level port; the kit's sg13g2_tech.lef, the kit's
standard-cell LEF (for its SITE only: initialize_floorplan makes rows from one) and the macro's
LEF; a die of the macro's SIZE plus `[macro_views] pin_access_margin` (10 um) on each side, the
macro placed FIRM at (10, 10); make_tracks, place_pins (Metal3 horizontal, Metal2 vertical),
signal routing Metal1-Metal5, pin_access, global_route, detailed_route, zero violations after the
last iteration; `pin_access_jobs` = 2 runs side by side. A run that times out or prints no count
fails its pin, named.

What the router cannot see: a LEF pin moved off its shape into free space is still reached
(parity5's output pin moved one Metal4 pitch sideways: every run 0 violations). The LEF check
is what names such a pin, and the gate's result (`failed_pins`) lists the pins named by either.
An input pin moved onto its neighbour's line is named by both (the LEF check: the metal there
carries the other label; the router: DRT-0073 "No access point"); a pin shrunk to a 0.1 um square
inside its shape fails the router alone (DRT-0073), every other pin passing
(tests/test_macro_lef.py).

## The macro's Liberty (`make array ... LIB=1`, arrays.macro_lib)

`--liberty` (LIB=1) characterises the drawn array on its klayout-pex extraction (the one
`--sim` makes, or its own) in ngspice and writes `OUT/liberty/<name>_array_<corner>.lib` for each
corner of spec `[macro_liberty]` (typ, slow), with a JSON of the data beside it. The benches reach
the array only through `via_array.top_ports` (one EV, one port per input). The phases of the
benches and of the STA clock: with `--sim`, the longer of each phase the re-simulation derives (at
the bench load, 5 fF) and spec `[macro_liberty]` pre_ns / eval_ns (4 / 6 ns, set so that the
table's largest load completes on parity5); without it, the spec's.

Cell `<name>_array`: area = the layout's width x height; pins EV (`clock : true`), one per
input (named as the input), one per output rail.

| what | Liberty | bench |
|---|---|---|
| EV rising -> each rail | `rising_edge`: cell_rise, rise_transition, 3 x 3 over EV slew (30, 100, 300 ps) and load on each rail (1, 4, 10 fF) | cycles of evaluation (6 ns) then pre-discharge (4 ns) from the DC point in pre-discharge; each entry the largest over the vectors in which that rail rises (2 per rail, the first of a seeded shuffle; named beside each table) |
| EV falling -> each rail | `falling_edge`: cell_fall, fall_transition | the pre-discharge after each evaluation |
| setup of each input | `setup_rising`, scalar rise/fall_constraint | bisection (8 steps after both bracket ends: from the input switching pre_ns before EV rises, which must pass, to eval_ns after, which must fail) of the input's 50 % time before EV's rising 50 %: passes when the rail that must rise crosses 50 % no later than 1.1 x its settled delay and the other rail stays at or below 0.1 VDD |
| hold of each input | `hold_falling`, scalar | an input of a pre-discharged pass array must stay until evaluation ends: bisection from the input switching eval_ns before EV falls (must fail) to EV's fall (must pass); from the evaluated state, up to EV's falling 50 % the high rail stays at or above 0.9 VDD and the low rail at or below 0.1 VDD |
| pin capacitance | EV, each input | charge of the pin's source on a 0 -> VDD ramp over VDD (inputs in pre-discharge, EV with every input at 1) |

A separate bench (its own deck from the DC point, 1 ps step, waveform dump, crossings computed in
Python) re-simulates EV rising -> the first output's true rail at (100 ps, 4 fF) with the vector
the table names there, against the value read back from the written .lib (limits resim_rel /
resim_abs_ps); OpenSTA reads each .lib with no warning and, with the macro in a one-instance
top (clock EV, period pre + eval = 10 ns, high for 6 ns; inputs 2 ns after EV falls; 4 fF on
each output), reports a setup and a hold check on every input and the EV -> output paths.

Figures of the run named under Figures above (commit 434f0de, the test session's arrays run;
phases pre-discharge / evaluation 4 / 6 ns for parity5 and 4 / 10 ns for parity8; Liberty step
162 s and 401 s with 6 ngspice runs side by side):

| figure | parity5 typ | parity5 slow | parity8 typ | parity8 slow |
|---|---|---|---|---|
| EV rising -> output cell_rise at (100 ps, 4 fF): .lib / separate bench | 1221.7 / 1221.4 ps | 2086.9 / 2086.8 ps | 2620.0 / 2619.8 ps | 4554.1 / 4554.1 ps |
| rise_transition there: .lib / separate bench | 1173.9 / 1173.9 ps | 1918.1 / 1918.1 ps | 2846.9 / 2847.0 ps | 4648.5 / 4648.5 ps |
| setup to EV rising, over inputs and edges (most .. least negative) | -336 .. -258 ps | -570 .. -414 ps | -594 .. -375 ps | -977 .. -594 ps |
| hold to EV falling (most .. least negative) | -352 .. -141 ps | -563 .. -211 ps | -586 .. -117 ps | -1016 .. -195 ps |
| pin capacitance: inputs / EV | 7.9-10.0 / 38.0 fF | 7.8-9.8 / 37.0 fF | 9.6-11.8 / 56.0 fF | 9.5-11.7 / 54.6 fF |
| OpenSTA (reads the .lib with no warning; times the macro) | pass | pass | pass | pass |

The pin capacitances include the pin column: each input's full-height Metal2 line and its Metal3
line to the driver, EV's line and a Metal3 line in every row (before the pin column, one driver's
pins alone: about 3.1 fF an input and 21.9 fF for EV on parity5 at typ).

The setups are negative: an input may settle after EV rises, while the evaluation wave climbs
the chain. During pre-discharge the chain joins the two rails of a pair through the PLBs of the
chain (both selects at 1), so the rail that was low rises briefly (0.3 VDD at 10 fF) as the high
rail falls (0.35 VDD at most); both end at 0 within the phase. The [swing] limits hold at the end of every phase.

What the timing model leaves out: EV is the only clock and every output arc starts at one of its
edges; the inputs have no arc to the outputs (a change in evaluation is forbidden by the hold,
not timed); no data-dependent delay beyond the largest over the vectors run (other vectors are
not covered); setup and hold at one slew, one load and one vector pair per input edge; output
transitions of 1.2-1.9 ns (parity5) and 2.8-4.6 ns (parity8) at (100 ps, 4 fF) (an RC ladder of pass gates), beyond the cells' max_transition (500 ps):
a cell driven by the macro is read past its tables; no internal power, leakage, noise or
crosstalk; nominal BEOL extraction.
