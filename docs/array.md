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
- An input used by several rows has one driver in each: the array's pins are the drivers'
  single-rail inputs `in_<input>_r<row>`, `cs_r<row>`, `cd_r<row>` and phase inputs
  `EV_<pair>_r<row>`; the block that instantiates the array joins them (they are not joined
  inside it). A driver's load is its row: at most spec `[drivers] load_plbs` = 8 PLB columns,
  the load it is sized for; a wider array is refused.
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
| parity5 | 5 x 1 | 5 select, 1 data | 24.96 x 16.80 | 419.3 |
| parity8 | 8 x 1 | 8 select, 1 data | 24.96 x 26.88 | 670.9 |

Width: edge 0.96 + data driver 11.04 + select driver 7.68 + PLB 4.32 + edge 0.96 (the bottom
row; the other rows start 11.04 um further right). Both pass the kit's DRC with zero violations
and the kit's LVS against the netlist written from the mapping (tests/test_via_array.py).

## Re-simulation with parasitics (`make array ... SIM=1`, arrays.array_sim)

klayout-pex 0.6.12 (2.5D, mode CC, one thread) extracts the drawn array with the reference
netlist (its own LVS must match); ngspice (one thread a run) runs the extracted netlist through
the PLB protocol: per cycle a pre-discharge phase (EV = 0 on every driver; the inputs take the
cycle's vector at its start) then an evaluation phase (EV = 1), the bench load (5 fF) on each
output rail. The rails are sampled `sample_steps_before_end` (2) x `[array_sim] step_ps` before
each phase ends, digitised against `[swing]` (high >= 0.9 VDD, low <= 0.1 VDD) and compared with
Icarus on the mapping's emitted Verilog (stand-in drivers) for the same vector and phase.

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

Run: `make array EXPR='a ^ b ^ c ^ d ^ e' ORDER=a,b,c,d,e NAME=parity5 OUT=build/p5 SIM=1`, then
`make array EXPR='x0 ^ x1 ^ x2 ^ x3 ^ x4 ^ x5 ^ x6 ^ x7' ORDER=x0,x1,x2,x3,x4,x5,x6,x7
NAME=parity8 OUT=build/p8 SIM=1`, at commit b6cea40, 2026-12-17, 4 ngspice runs at once on an
8-core machine shared with other work; tables written by `tools/array_sim_report.py` from the
two results. "vector v after u": the cycle of vector v (its inputs in the order given, the
first input the most significant bit) that follows vector u. Both arrays agree with Icarus on
every vector in both phases at typ and slow at the derived phases. The sampled rails: the
lowest rail Icarus gives high at the end of evaluation, the highest rail it gives low at the end
of either phase.

| array | corner | pass | phases pre / ev (ns) | agree | evaluation delay worst (vector) / least (vector), ps | time to swing worst / least, ps | pre-discharge worst / least, ps | lowest high rail, V | highest low rail, V |
|---|---|---|---|---|---|---|---|---|---|
| parity5 | slow | measure | 4 / 12 | 32 of 32 | 2224 (vector 14 after 23) / 2083 (vector 7 after 4) | 3696 / 3464 | 872 / 762 | 1.080 | 0.000 |
| parity5 | slow | check | 1.5 / 5 | 32 of 32 | 2224 (vector 14 after 23) / 2083 (vector 7 after 4) | 3696 / 3464 | 868 / 758 | 1.049 | 0.006 |
| parity5 | typ | check | 1.5 / 5 | 32 of 32 | 1296 (vector 14 after 23) / 1214 (vector 7 after 4) | 2279 / 2134 | 540 / 466 | 1.199 | 0.001 |
| parity8 | slow | measure | 4 / 12 | 256 of 256 | 4853 (vector 253 after 131) / 4205 (vector 4 after 86) | 8216 / 7195 | 1555 / 1383 | 1.061 | 0.004 |
| parity8 | slow | check | 2.5 / 10.5 | 256 of 256 | 4853 (vector 253 after 131) / 4204 (vector 4 after 86) | 8215 / 7194 | 1548 / 1379 | 1.040 | 0.011 |
| parity8 | typ | check | 2.5 / 10.5 | 256 of 256 | 2790 (vector 253 after 131) / 2418 (vector 4 after 86) | 5049 / 4422 | 953 / 841 | 1.198 | 0.001 |

| array | corner | phase | E min (vector) fJ | E max (vector) fJ | mean fJ | NED | NSD |
|---|---|---|---|---|---|---|---|
| parity5 | slow | cycle | 190.9 (vector 27 after 25) | 210.1 (vector 0 after 22) | 200.5 | 9.1 % | 2.59 % |
| parity5 | slow | eval | 88.5 (vector 25 after 24) | 95.3 (vector 29 after 21) | 91.7 | 7.2 % | 1.89 % |
| parity5 | slow | pre | 99.8 (vector 27 after 25) | 117.5 (vector 1 after 28) | 108.8 | 15.0 % | 4.44 % |
| parity5 | typ | cycle | 234.8 (vector 29 after 21) | 263.9 (vector 2 after 31) | 251.8 | 11.0 % | 2.89 % |
| parity5 | typ | eval | 109.1 (vector 29 after 21) | 118.9 (vector 14 after 23) | 114.3 | 8.2 % | 1.92 % |
| parity5 | typ | pre | 125.7 (vector 29 after 21) | 148.8 (vector 1 after 28) | 137.5 | 15.5 % | 4.46 % |
| parity8 | slow | cycle | 294.9 (vector 138 after 2) | 319.8 (vector 135 after 56) | 308.0 | 7.8 % | 1.81 % |
| parity8 | slow | eval | 134.2 (vector 124 after 7) | 149.5 (vector 253 after 131) | 140.8 | 10.2 % | 2.58 % |
| parity8 | slow | pre | 153.3 (vector 215 after 199) | 181.6 (vector 28 after 227) | 167.2 | 15.6 % | 2.89 % |
| parity8 | typ | cycle | 370.4 (vector 138 after 2) | 403.5 (vector 135 after 56) | 387.7 | 8.2 % | 1.86 % |
| parity8 | typ | eval | 168.7 (vector 124 after 7) | 188.7 (vector 253 after 131) | 177.3 | 10.6 % | 2.74 % |
| parity8 | typ | pre | 193.3 (vector 215 after 199) | 230.1 (vector 28 after 227) | 210.4 | 16.0 % | 2.82 % |

| array | pair | C(O) / C(Obar) fF | mismatch | limit | listed |
|---|---|---|---|---|---|
| parity5 | parity5/parity5_bar | 2.774 / 2.881 | 3.69 % | 1 % | yes |
| parity8 | parity8/parity8_bar | 4.273 / 4.166 | 2.51 % | 1 % | yes |

| array | draw + DRC + LVS s | extraction s | Icarus s | measuring pass s | checking pass s | whole run s |
|---|---|---|---|---|---|---|
| parity5 | 26 | 62 | 0.0 | 5 | 8 | 100 |
| parity8 | 22 | 110 | 0.1 | 78 | 128 | 338 |

Wall time of the two commands: 102 s (parity5) and 339 s (parity8), 7.4 min in all. In the
tests (tests/test_via_array.py, the same runs as fixtures, one after the other; two runs of
the file, at 88942c9 and 3750249): 113-118 s and 282-337 s, plus 29-32 s for the step test; the
whole file (58 tests, with the drawing and fault tests) 8.3-9.2 min on at most 4 cores.

**The extraction is not repeatable, and the figures move with it.** klayout-pex 0.6.12 (2.5D,
mode CC, one thread) on the same parity5 geometry (the GDS of one run, or two drawings that
KLayout's LayoutDiff finds equal) wrote 480, 481, 487, 487, 497, 497, 498 and 498 coupling
capacitors in eight runs (total C 83.82 to 83.96 fF where summed), with the same total on the
output nets each time (the balance figures do not move); a fixed PYTHONHASHSEED does not make
it repeat. The same commands at commit 8a84469 (an earlier extraction) gave, at slow in the
checking pass: parity5 worst evaluation delay 2352 ps (vector 15 after 14), worst time to swing
3856 ps, phases 1.5 / 5 ns; parity8 4673 ps (vector 254 after 233), 8022 ps, phases 2.5 / 10 ns
(here 4853 ps, 8215 ps, 2.5 / 10.5 ns); NED per cycle at typ 8.6 % (parity5) and 10.7 %
(parity8) against 11.0 % and 8.2 % here. So a figure of these tables holds to a few percent
(5.6 % on parity5's worst evaluation delay), and a derived phase can move by one grid step
between runs; the checking pass runs at the phases derived from the same extraction.

Where the time goes: the extraction (one klayout-pex thread) is 62 % of parity5's run and 33 %
of parity8's; the two passes of parity8 take 205 s. The time to swing grows with the chain: the
evaluation runs down a ladder of pass gates (a PLB's Inp_0 from the PLB below) whose every node
carries its O pin, its out track, the Metal4 link and the below link of the PLB above, 2.8 fF on
parity5's output net and 4.2 fF on parity8's (klayout-pex, per net total), plus the 5 fF load.
The pre-discharge phase draws more charge than the evaluation phase and spreads more (NED 15-16 %
against 7-11 %); at its start EV falls and the inputs take the new vector, and which of these
sets the spread was not separated.
