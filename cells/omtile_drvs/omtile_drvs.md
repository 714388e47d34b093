Select-pair input driver (issue 6): single-rail X and the phase input EV in, the dual-rail select
pair Y/Ybar out. Pre-discharge (EV = 0): Y = Ybar = 1 (the PLB's S = Sbar = 1); evaluation
(EV = 1): Y = X, Ybar = not X. A restoring CMOS cell of sg13_lv devices in the PLB's row (rails,
ptap1/ntap1 strips, NWell and pSD bands of the PLB; it abuts the PLB and the data driver in plain
and mirrored rows).

The two polarities of the PLB protocol are two cells (this one and omtile_drvd), not one cell with a polarity option: the select driver's outputs are inverters of NOR gates (rails 1 in pre-discharge), the data driver's inverters of NAND3 gates with a delayed EV (rails 0 in pre-discharge), so the two differ in their gates, not only in their wiring.

**Circuit** (schematic written as SPICE, not derived from the layout): XB = not X;
ENB = not EV from two NMOS in parallel (fast fall when EV rises) and two PMOS in series (slow
rise when EV falls); N1 = NOR(X, ENB), N2 = NOR(XB, ENB); Y = not N1, Ybar = not N2, each output
inverter two fingers. In evaluation a select rail falls three stages after EV rises, before the
data driver's delayed rise; in pre-discharge the rails rise only after the slow ENB rise, after
the data rails (two stages after EV falls) have fallen: the edge order of spec [drivers].

| device | W um | L um |
|---|---|---|
| XB inverter, ENB NMOS (2, parallel), ENB PMOS (2, series), NOR NMOS | 0.30 | 0.13 |
| NOR PMOS (series) | 0.48 | 0.13 |
| output inverter, per finger (2) | NMOS 0.885, PMOS 0.555 | 0.13 |

**Sizing decision.** The select rail's fall is the race in evaluation and the select rail's rise
to 90 % must finish inside the pre-discharge phase at slow. The output PMOS is bounded by the
row: the NWell edge is the PLB's (1.845 um), the PMOS strip starts NW.c above it and ends pSD.i
below the pSD edge that keeps Cnt.g1 / pSD.d1 from the ntap1 strip, so one finger holds at most
0.555 um (the NMOS 0.885 um below the edge). With one finger the select rail reached 90 % only
985 ps after EV fell (extracted, slow), 0.91 VDD at the end of the phase; two fingers give 786 ps.
The earlier schematic's NOR(EV, EVD) with a two-inverter delay chain (four columns) is replaced
by the parallel/series ENB inverter (two columns): with a plain ENB inverter the pre-discharge
margin was about 0 ps (schematic, typ and slow); the series PMOS pair gives +81 ps (typ) and
+138 ps (slow) on the schematic. The NOR PMOS are the widest that still let a gate contact sit on
the channel's top track (Cnt.e); the logic NMOS the least W that holds a contact.

**Measured** (tools/driver_study.py: both drivers on one EV ramp of bench input_slew_ps, each
output rail loaded with the spec's stated load, select_load_ff on this cell, data_load_ff on the
data driver; times in ps from the start of the EV ramp, whose 50 % point is at 41.7 ps; the
margins of spec [drivers], limit edge_margin_min_ps = 0):

| netlist | corner | select fall to 10 % | data rise through 10 % | evaluation margin | select rise through 10 % | data fall to 10 % | pre-discharge margin | select rise to 90 % |
|---|---|---|---|---|---|---|---|---|
| schematic | typ | 296.2 | 296.2 | +0.1 | 276.2 | 194.9 | +81.3 | 448.6 |
| schematic | slow | 434.2 | 449.8 | +15.6 | 410.3 | 272.5 | +137.8 | 678.9 |
| extracted | typ | 328.3 | 368.8 | +40.5 | 335.5 | 214.1 | +121.4 | 512.4 |
| extracted | slow | 485.7 | 571.6 | +85.9 | 510.4 | 300.3 | +210.2 | 786.0 |

Runs: `python tools/driver_study.py` (schematic rows) and `python tools/driver_study.py --build build/full` (extracted rows: the netlists of that build's pex step, `python -m omtile.flow all --build build/full`), 2026-12-17 16:00 UTC, commit 6252b28 (local).

Swing at the stated load (extracted, slow): the falling select rail 0.00 VDD at the end of
evaluation, the rising one 0.995 VDD at the end of pre-discharge (limits 0.1 / 0.9 VDD).
Extracted output capacitance (klayout-pex, the cell alone): C(Y) = 0.3887 fF, C(Ybar) = 0.3895 fF,
mismatch 0.21 % (limit 1 %).

**Area**: 7.68 x 3.36 = 25.80 um2 (16 x 0.48 um wide), beside the kit's sg13g2_buf_1 and
sg13g2_nand2_1 (1.92 x 3.78 = 7.26 um2 each).

**Layout**: the Ybar half is the mirror image of the Y half; Y and Ybar are Metal2 strips on the
kit's Metal2 tracks (the output pins), X and EV Metal1 pins with a Via1 landing clear of every
Metal2. Every gate of the cell table runs on this cell in the flow (pin access on its own width: the LEF's SITE omtile_site is one track wide, so a row cell may be any multiple of it); the datasheet's summary row gives the run's verdicts.
